# Design notes

Each design failure met on the way, with its cause and its fix, in the order met. Runs named here are
`signoff sim signoff/ldo.toml BENCH --corner C` (or the same bench on a working copy of a leaf) unless said.

## Error amplifier

1. **Input pair offset, lvt pair.** The first pair was pfet_01v8_lvt, W*L = 40 um^2 a side, chosen for headroom.
   The dc bench's 30-sample mismatch run gave sigma 13 mV at VOUT (max 50 mV against 40). Cause: the kit's lvt
   PMOS has a threshold-mismatch coefficient of 10.9 mV*um (pfet_01v8: 5.86, nfet_01v8: 3.36), so the pair alone
   gave about 2.4 mV at FB, 8 mV at VOUT. Fix: pfet_01v8 at L = 0.5 um (its threshold is lower than at longer L),
   60 um a side in two halves, bulk on the tail; sinks and loads enlarged. Sigma fell to 7.5 mV.
2. **Headroom at ss, -40 C, 1.62 V.** With the tail on the unit PMOS line (strong inversion, VSG 1.26 V) and
   L = 4 um mirror loads, the NMOS cascode of the mirror side fell into triode (PG at 0.18 V, X1 at 0.10 V) and
   VOUT read 32 mV high at VIN 1.62 V. Fix: local wide bias lines (VBPW, VBNW) so the tail and the sinks run in
   moderate inversion, loads at L = 2 um, a longer VCN diode so X1, X2 sit near 0.25 V.
3. **Narrow-width effect in ratioed mirrors.** The fall detector, 1 um wide, carried 0.43 uA instead of 0.2 uA
   from a 5 um reference: the kit's thresholds depend on width. Fix: every ratio is made of equal units
   (`m = mult = N`).
4. **The QFG bias was set by the simulator's gmin.** With off MOS pseudo-resistors, the operating point put QF
   at 1.71 V and QR at 0.02 V, far from their bias nodes: ngspice shunts every junction with gmin (1e-12 S),
   which outweighs an off device's leakage, so the detectors' idle currents, and the offset they cancel, depended
   on a simulator constant. Fix: benches set `gmin=1e-15` (the kit's junction models keep their own leakage), and
   the pseudo-resistors were made conducting (below).
5. **A VIN step kept in the fall detector (second review, case 1).** With off or diode pseudo-resistors, VIN
   rising 1.62 to 1.98 V over 10 us raised the fall detector's VSG by the step, its pull-down current grew and
   VOUT stood 79 mV high 10 us after the ramp (linestep bench, tt). An NMOS pseudo-resistor referenced to VQP
   followed VIN but let QF return from a VOUT dip within 50 ns, so the detectors no longer helped a load step
   (undershoot 238 mV against 220 mV without them). Cause: which terminal is the source decides which way a
   replica-biased pseudo-resistor limits its current. Fix: PMOS MRF with its gate where a replica on VQP carries
   ~50 nA: a fall of QF below VQP (a VOUT dip, or VIN rising) is returned at ~50 nA, a rise quickly; NMOS MRR
   does the mirror image for QR. QF follows a 36 mV/us VIN ramp and holds a load-step dip for about a
   microsecond. Linestep error 4.5 mV at tt, 8.2 mV at slow.
6. **Detector idle mismatch (R4).** With small detector and mirror devices the 30-sample sigma at VOUT was 8.5
   mV, of which about 7 mV came from the detector path (1 uA at the pull-down and pull-up at rest). Enlarging all
   of it to 8 um^2 cut the mismatch but slowed the mirror nodes GN and GP (0.3 pF at 0.2 uA: 60 ns), so the
   detectors missed the 50 ns dip at the start of a load ramp (undershoot 202 to 232 mV, no better than without
   them). Fix: large detectors and references (lvt W 8 L 4), small fast mirrors (W 2 L 1). The remaining
   mismatch is listed with the vout_mismatch figure.
7. **The rise detector wound VG up before a burst (second review, case 5).** A load step 0.2 us after a release
   undershot more with the detectors (232 mV) than without (217 mV): the release's overshoot opened the rise
   detector, and its held gate kept pulling VG up when the next step came. Fix: MRR eight times the replica,
   so QR returns from a rise within a few hundred ns.

## Loop measurement

8. **A loop gain of 1.34 at 1 GHz.** The first double-injection formula (transcribed from memory) gave |T| near
   1.34 and 180 degrees at high frequency, and a purely passive network (two capacitors and the probe) gave
   |T| = 2: the formula was wrong, not the circuit. Fix: Middlebrook's double injection,
   T = (Tv Ti - 1)/(Tv + Ti + 2), checked on a one-pole loop of known gain (1000, pole 1 kHz: |T| 99.6 and -84
   degrees at 10 kHz, as computed) before use.

## Power-down

9. **Shutdown current after a run (second review, case 3).** From reset the macro drew 0.075 uA; after a wake
   and EN falling it drew 0.82 uA. Cause: VOUT discharging through the divider pulled QF down through Cq (the
   hold switch held QF to VQP, which floats once the bias is off), so the fall detectors conducted from VIN.
   Fix: ldo_pullup parks the held level at VIN, and the rise detector's at VSS, while the bias is off (first
   VQP and VQN on PRE; since note 14 the hold buffers' outputs HQP and HQN, on BIAS_EN). Shutdown after a run
   0.25 uA at tt, from reset 0.076 uA (shutdown bench, before note 14; the CI run in the README has the figure
   of this circuit).

## Benches

10. ngspice drops vectors made by `let` when a new analysis starts a new plot: the loop and line benches refer
    to each analysis by plot name (`ac1.v(pd)`, `op2.v(vout)`).
11. A `post` command line goes through the shell: probe names with parentheses are quoted.
12. The bias generator's bench drifted 3% over 20 us under trapezoidal integration while every node stood still
    (a capacitor-current error that does not decay); analog-level transient benches use `method=gear`.
13. **The sequencer's flops flipped on coarse steps.** With the synthesised sequencer in the macro benches, gear
    at 1 or 2 ns maximum step, and trapezoidal at 5 ns with the default reltol, let kit flops change state between
    clock edges (the sequencer skipped BIAS, or left READY), while trapezoidal at 5 ns with reltol 1e-4, and gear
    at 5 ns with reltol 1e-4, kept every state. Cause: the stiff feedback nodes of the kit's latches at a loose
    tolerance. Fix: macro benches (func, wake, startup, shutdown, iq, wakeload, linestep, noload) use trapezoidal
    integration at reltol 1e-4; the project row seq_timing (RDY 3.9 to 4.2 us after EN, wake bench) catches a
    state skipped or added.
14. **Detector gates lifted during a wake (design review R1).** The hold switches first held QF and QR on VQP and
    VQN, 1 uA diode nodes. While VOUT rises, the 1.2 pF Cq pushes about 2 uA into each held gate; a PMOS diode
    shuts when current is pushed into it, so QF rose 578 mV above its bias (wake bench, tt), and at slow the
    gates were still 73 mV from their bias when the hold ended (qfg_hold row, 72.6 mV against 20). Attempts on
    the lift (qfg_hold_lift row, wake bench):
    1. Park VQP and VQN on BIAS_EN rather than PRE, so they settle during BIAS: 393 mV at tt.
    2. Two unity-gain hold buffers (five-transistor amplifiers, 10 uA tails) make HQP and HQN, copies of VQP
       and VQN, and the switches hold the gates on them: 57 mV at tt. Their drain-switched tails kicked the
       shared unit lines at the release (VOUT dipped 50 mV at READY): the tails are now switched at their gates.
       pfet_01v8 loads left 0.25 V between the pair's drains (20 mV of offset, 15 mV of hold error): lvt loads
       at the reference's current density. 20 uA tails: 38 mV.
    3. The hold switch's resistance was half the lift (pfet_01v8: 7 mV at tt in the wake bench; 93 mV for 2 uA at
       ss, -40 C, 1.62 V in an operating-point deck of ldo_bias, ldo_ea and ldo_pullup with the hold on, a working
       deck not kept in the project): an lvt transmission gate for QF, a wider NMOS for QR; QN buffer with an lvt
       pair at 40 uA. 21.6 mV at tt, 30.5 mV at slow, 17.8 mV at fast; hold error 1.6, 0.5 and 4.9 mV (from 72.6 at
       slow).
    What is left is the buffers' closed-loop output resistance (about 1/gm of the pair) times Cq * dVOUT/dt, the
    rise detector's pseudo-resistor returning QR's lift into VQN (VQN, the buffer's input, moves about 7 mV with
    it), and an overshoot of the buffer as the injection starts. The row stayed open until a smaller Cq
    (note 27).
    Met on the way: the QN buffer's tail gate switch was first a PMOS, which cannot pass VBP (0.37 V at ss, -40 C,
    1.62 V); its tail carried 13 nA (the same working deck), the rise detector's gate stood 67 mV high and the wake
    took 5.5 us at slow (wake bench). It is an NMOS. Outside the hold the buffers' outputs floated: HQP rose to 1.94
    V at ff, 100 C and the lvt switch's leakage lifted QF 80 mV above VQP (VOUT 38 mV low in READY); the hold levels
    are now tied to their bias nodes outside the hold, and a header and a footer cut the lvt loads' leakage (at ff,
    100 C it moved VQP 20 mV between the hold and READY in the wake bench; the current itself was not printed).
15. The sequencer's cell first named its netlist under the `netlist` key, which signoff read only at tt; at slow
    and fast the benches failed to find the subcircuit. It is named as `schematic = "build/ldo_seq.sp"`.
16. The pass-leakage run (R2) first read the VIN source current with the wrong sign and printed a negative
    leakage; it now prints the current that the bench's VOUT source takes from the pass device, with VG at the
    amplifier's top: 0.11 uA at ff,
    100 C, 1.98 V (passleak bench).

## Bias generator (ldo_bias)

17. A pfet W 0.42 L 20 falls in a model bin whose ss parameters stop the run (Pclm < 0): the start-up's weak
    pull-up is two L = 8 devices in series.
18. In the start-up check with VIN ramping from 0, load devices with drains at 0.9 V forward-biased their
    drain-well diodes while VIN was 0 (2.2 mA): their drains are tied to their sources in that bench.

## Measurement script

19. The truncated-file test first passed for the wrong reason (the message matched the file's name, and the cut
    line was dropped silently); the case is cut in its last row and messages are matched without the path.
20. A row cut inside a number kept its column count and read as a number: one number precision per file.
21. A notch-shaped loop gain gave 1.4 degrees of interpolation error at 40 points a decade: the several-crossings
    case uses real poles and zeros.

## The loop, mended before drawing (first-circuit review, V1 to V6)

22. **Gain margin at 20 mA (V2).** The loop bench's gm_20ma_db read 7.8 dB at tt and 7.4 dB at fast: the phase of
    T falls through -180 deg near 28 MHz, where the pole of X2 (the VG-side cascode's gm over X2's capacitance)
    meets VG's. A resistor in series with Cc made it worse (5.1 dB with 4 kOhm of res_high_po, 0.3 dB with
    55 kOhm, tt), and so did a wider cascode (6.1 dB at W = 12, its gate capacitance on X2). Fix: folding sinks
    of 9.6 uA (W = 36), so the cascodes carry about 6 uA and the X2 pole moves up, and Cc at 1.6 pF: 12.3 / 15.1 /
    13.3 dB on the schematic (loop bench, tt / slow / fast), 12.7 dB at tt with 100 fF more on X2. The quiescent
    current rose from 32.5 to 38.4 uA (iq bench, tt). A peak of |T| of about -5 dB near 50 MHz, above the
    -180 deg point, does not move with Cc or the sink current and is printed as tpeak_20ma_db.
23. **Light-load rebound (V1).** A 0.1 to 0.12 mA step rebounded 25% of its dip at tt and 32% at fast with the
    detectors, 7 and 16% without (smallstep bench, first scratch copy of it). The detectors put more
    transconductance from VOUT onto VG than the divider path does, through GN and GP, whose mirror poles lie
    near the crossover. Capacitors on GN and GP (0.3 and 0.8 pF) slowed the boost itself: 45 and 40% rebound,
    262 and 312 mV of undershoot at tt. Pull-down and pull-up mirrors of 1:2 in place of 1:4 gave 11% at tt and
    19% at fast on the schematic, 1:3 gave 25% at fast, and 1:1 cost the undershoot (277 mV at fast, extracted).
    The mirrors went back to 1:4 with the smaller Cq of note 27.
24. **The drawn amplifier moved the light-load figures (V1).** With the core extracted, GN and GP carry about
    45 fF of wiring each and the rebound at fast rose to 27% (smallstep bench, extracted, fast), the output
    impedance's peak over the bare output capacitor to 6.1 dB. The drawn X2 left the gain margin at 20 mA at
    20 to 25 dB, so Cc went up to 2.3 pF: rebound 4.3 / 0.05 / 12.5%, peak 4.3 / 4.3 / 4.6 dB, gain margin at
    20 mA 14.2 / 15.6 / 15.6 dB, undershoot 155 / 116 / 185 mV (extracted, tt / slow / fast).
25. **What pm_100ua_deg means here.** At 0.1 mA the phase of T climbs from about -60 deg at 30 kHz through 0 deg
    near the crossover to about +170 deg by 1 GHz while |T| keeps falling, so the return ratio is not minimum
    phase and the margin read at |T| = 1 (180 to 230 deg) says nothing about damping. The light-load loop is
    judged closed: the output impedance's peak over the bare 100 pF (zout bench) and the rebound of a 20 uA step
    (smallstep bench). Its gain margin is bounded from the nearest approach of T to -1 above the crossover, since
    T never turns negative real in the sweep: about 38 dB.
26. **Output impedance peaking.** Over its value at 1 kHz, the closed-loop |Zout| rises 40 to 80 dB at every
    corner with or without the detectors, because the loop's regulation falls away towards the crossover. The
    rows judge its peak over the impedance of the bare output capacitor at the same frequency, which is the
    resonance's own peaking (zres_*_db); the figure over 1 kHz is printed beside.
27. **Detector hold lift, fourth attempt (R1).** The loop's mends let VOUT rise faster through a wake, and the
    held gates lifted 40.8 / 32.8 / 43.2 mV (wake bench, extracted), 47 mV at ss, 1.62 V, 100 C (crossings run):
    the lift is the hold buffers' output resistance times Cq * dVOUT/dt. Cq went from 24 x 24 um (1.2 pF) to
    7 x 26 um (0.37 pF), drawn tall so that it still spans its channel's tracks, and the mirrors went back to 1:4 to
    keep the boost: lift 12.7 / 11.5 / 17.0 mV, undershoot 140 / 108 / 168 mV, rebound 2.6 / 0.09 / 8.9%, output
    impedance peak 4.6 / 4.6 / 4.8 dB (extracted). The smaller plate also lets the pseudo-resistor return QF
    faster after a VIN edge: the linestep bench's 1 us edges read 3.9 / 3.7 / 3.0 mV at 0.1 mA (28.9 mV at slow
    with the 1.2 pF plate).
28. **VIN memory (V4).** With 1 us VIN edges the linestep bench first read 48 mV at slow 10 us after the rise: the
    fall detector's gate lags VIN at its pseudo-resistor's ~35 mV/us. The halved mirrors took it to 28.9 mV, the
    smaller Cq (note 27) to 3.7 mV. The pseudo-resistors were not changed.
29. **Hold buffers (V6).** Their loop gain is read without breaking the loop: a current into the buffer's input
    node gives H = v(out)/v(in), and T = H/(1 - H). Below 1 MHz the pseudo-resistors between the bias node and the
    held gate add a path, so T there is a few dB above the buffer's own gain; near the crossover a working deck
    that broke the buffer's feedback gate agreed within 3 deg (tt). Phase margins 91 / 104 / 91 deg (P) and
    88 / 98 / 89 deg (N), extracted.
30. **Supply rejection (V5), two attempts.** PSRR at 100 kHz reads 15.8 dB at tt (psrr bench, extracted), the
    same with the detectors' plate on VSS (a working deck), and VG already follows VIN there within 0.6 dB in
    magnitude. 1: a higher output resistance on the NMOS side of the folded cascode (XMNC2 W 8 L 1) or a lower one
    on the PMOS side (loads L 1): 15.84 and 15.87 dB against 15.87 dB (tt, schematic without wire loads), so the
    ratio of the output branch's resistances does not set it. 2: a capacitor from VG to VIN (0.8 and 3.2 pF): 15.8
    and 15.5 dB, and the undershoot grew to 189 and 350 mV (tt). The stretch row stays missed.

## Layout (ldo_ea)

31. The tap rings' vertical li and met1 straps stopped at the inner corner while the horizontal straps are
    narrower than their tap, leaving a 0.04 um slot (KLayout li.3, m1.2; Magic li.3, met1.2, li.c2). The vertical
    straps run 0.2 um into the horizontal sides.
32. LVS refused the schematic while it carried its estimated wire capacitors: they were removed when the core was
    drawn, and extraction gives the real ones.
33. The first floorplan put VBPH and VG on neighbouring metal3 tracks (6.6 fF): the hold's release kicked VG, VOUT
    dipped 34 mV and the wake took 4.21 us at tt (wake bench, extracted). Tracks and metal4 columns are ordered so
    that the hold's switching nets stay away from the high-impedance ones.
34. In signoff/ldo_ea.toml the other four leaves cannot be listed as cells without a layout (the row then reads
    "no layout yet; met on the schematic"), so they are included there as plain subcircuits and stay schematic.

## Sequencer and its flow

35. **Clock gating of the sequencer.** Every flop, the EN synchroniser included, runs on GCLK of one
    sky130_fd_sc_hd__dlclkp_1, and CLK loads nothing else. GATE is high while a count runs, while the
    synchroniser's stages disagree with each other or with the state, while the shutdown's second step is pending,
    or while the raw EN differs from the state. With GATE low every flop's D equals its Q except the first
    synchroniser stage, whose D is EN itself, so a runt GCLK pulse from EN moving at a CLK edge can disturb only
    that stage. The reset state is a settled state in the same sense, so the release of reset is safe too. The
    outputs are decoded from the next state and registered, so each output pin is a flop's Q.
36. **Output buffers from the stock flow.** The flow's port buffering put clkdlybuf4s15_1 cells between the output
    flops and the output pins, so an output was no longer a flop's Q. The flow now buffers the inputs alone
    (BUFFER_PORTS_ARGS with -inputs, buf_2), and its netlist check fails on any cell between an output flop and
    its pin.
37. **Slack read as zero.** The flow bench's first timing script printed every slack as 0.0000 ns because
    sta::worst_slack_cmd returns seconds. It reads worst_slack -max and -min instead, which return ns. An earlier
    version called sta::endpoint_violation_count before the timing graph existed, and OpenROAD stopped with
    signal 11; that call was removed.
38. **Hold at the fast corner.** With 0.25 ns of clock uncertainty for hold as well as setup and the 5% derate,
    the flow's first netlist carried six dlygate4sd3_1 hold buffers and a clock tree of three clkbuf_8 on GCLK,
    and left 0.099 ns of hold slack at ff_100C_1v95 (flow bench). See note 50 for what replaced it.
39. **The flow's netlist in the macro.** The converter keeps the logic cells and drops the fill and tap cells,
    which hold no devices between the rails that a bench would see. The first flow netlist also had one clkbuf_1
    that the clock-tree builder adds as a load with its output unconnected, dropped too (only its leakage is left
    out). The shutdown bench read 0.321 uA at tt on that netlist, against 0.321 uA on the synthesised one.
## Behavioural model

Figures here are from `signoff sim signoff/ldo.toml model` at the corner named, with the amplifier extracted.

40. **A mirror node named gnd.** One amplifier deck named its GN node `gnd`, which ngspice takes as ground, so the
    fall detector's mirror did nothing in the fit. The node was renamed.
41. **A false operating point with VOUT at 3.4 V.** The pass device's (1 + lambda VSD) term went negative when VSD
    reversed and gave current the wrong way. The term now uses |VSD|.
42. **The pass device's subthreshold slope.** One EKV curve missed the transistor's current by 27 to 37 % below
    threshold, where the slope runs from about 80 to 150 mV/decade. A drain-voltage term and a deep-off roll-off,
    fitted in two stages at three drain voltages, bring the error to 4 to 7 % rms.
43. **Slow amplifier sweeps.** Each DC point needed gmin stepping at gmin=1e-15, and one sweep took 2 minutes.
    Coarser steps over the part of VG's range that the fit uses bring every DC run to about 65 s.
44. **Detector gates returning too fast.** The transistors' fall-detector gate returns with a time constant near
    0.5 us after a dip, not at once. The model's pseudo-resistors carry a fitted series resistance.
45. **Model undershoot 93 mV against 140 mV at tt (33 %).** The worst dip is set in the first 50 ns by how fast VG
    falls. The pass gate's charge now has its own fitted centre and width and is shared between VIN and VOUT (40 %
    to VOUT at tt), the input pair has two poles, and the detectors' pull-down enters at X2. The model then read
    115 mV against 140 mV (17.5 %). It still reads low at every corner (26 % at fast), because it does not follow
    the transistors' fast ring in the first 50 ns of a step.
46. **Negative output capacitance.** The bias lines make VG's admittance inductive below 1 MHz, so the fit read a
    negative capacitance there. It is read between 1 and 10 MHz (85 fF at slow).
47. **VG below VSS under a fault.** With the pass device ten times too narrow, the model's bottom limit still
    pulled VG below 0 V. The limit now leaves no pull-down at VSS.
48. **Time reversals in the Icarus shim.** A d_osc clock into d_cosim produced them whenever ngspice shortened a
    step at a clock edge. The clock is a pulse source through an adc_bridge.
49. **Fits at their limits.** The detector fits end at the edge of their grid (f_v0 and r_v0 at -0.3 V), so both
    detector currents are plain exponentials, the X2 capacitance fits below zero and is held at 1 fF, and one
    knee width serves VG's top and bottom limits. The model meets its row at tt with these, so they stand.

## CI time

50. **The flow's netlist doubled the macro benches' time.** That first flow netlist came from the flow's own
    synthesis, with a clock tree and hold buffers: 68 cells against 51, and in a CI run of it the macro benches
    took 1.7 to 2.3 times as long (iq 500 s against 222 s, func 949 to 1057 s against about 560 s), which put the
    whole run near 45 minutes. The flow now places and routes the project's own gate netlist (SYNTH_NETLIST_FILES),
    builds no tree (the ICG drives its 13 flops, as in synthesis), uses 0.05 ns of hold uncertainty, and checks no
    hold at the outputs, whose analog loads sample nothing. It adds two input buffers and three placement buffers
    (56 cells), and the hold slack at ff_100C_1v95 is 0.235 ns (flow bench). The wake bench at tt took 221 s on it
    against 307 s on the first flow netlist, run alone. The wakeload bench was also split in two (wakeload and
    wakefull, one macro each), so that no single run sets the length of CI: each took about 4 minutes at tt
    against 10 minutes for the pair.

## The loop measured right and mended (review of the landed macro, V9 to V12)

Notes 22 to 27 stand as they were written. The margins they quote, and the choices they made from those margins,
came from a loop bench whose current-injection ratio had the wrong sign (note 51). Unless said otherwise, figures
below are loop and load benches at tt with ldo_ea extracted from its layout. "Working copy" figures come from a
scratch deck that runs the schematic of ldo_ea with every wire capacitor of the extraction added. At tt that copy
read the original loop 1 to 3 deg above the extracted core.

51. **Loop gain combined with the wrong sign (V9).** The loop bench combined its two injections with
    Ti = -(1 - i(VPRB))/i(VPRB). The probe's current source drives the pass drain, so the ratio is
    (1 - i)/i. On a known transconductor loop (1 mS, 1 MOhm, into 100 kOhm and 1 nF, true T 90.9 at 0 deg) the
    wrong sign gives 110.9 at 180 deg, with the phase mirrored about the real axis. The magnitude stays nearly
    right while the load impedance is far below the pass device's output impedance. Note 8 checked the formula
    on a one-pole loop with an ideal driver, where the sign of Ti does not show. The "phase climbing to +170
    deg" of note 25 was that mirror. The margins printed were 206 deg at 0.1 mA and 125 deg at 20 mA (tt). The
    corrected figures on the same netlists were 36.4 / 33.9 / 28.3 / 28.3 / 36.7 / 46.0 deg at 0.1 / 0.3 / 1 /
    3 / 10 / 20 mA, and 50.8 / 43.5 / 32.9 / 31.0 / 38.0 / 46.6 deg without the detectors. The least |1 + T| was
    0.44 to 0.64. Fix: the bench writes the raw vectors of both injections at all six loads, and
    `scripts/measure.py` combines them and reads the margin as a principal value. Tests check the combination
    on analytic loops whose driver impedance is finite, with the load impedance below and above it, and on small
    ngspice decks that write their vectors exactly as the bench does. A sign slip in either injection fails them.
52. **Gain margin with no phase crossing.** With the mended loop the phase of T never reaches -180 deg up to
    1 GHz at any load, and at 20 mA T never comes within 1 of -1, so the bound from the nearest approach (note
    25) did not exist and the bench failed. The figure is now the smaller of that bound and the attenuation at
    the top of the sweep. The second is a bound only while |T| keeps falling, so measure.py fails unless |T|
    at 1 GHz lies below its value at 100 MHz.
53. **Mend, attempt 1: Cc alone.** Cc at 0.58 / 1.15 / 2.3 / 4.6 pF left 22 / 32 / 20 / 10 deg at the worst load
    (schematic). A larger Cc helps 0.1 mA and hurts 1 to 10 mA. In working copies, 1.6 pF gave 34.4 deg at
    0.1 mA and 38.4 deg at 3 mA. Cause: Cc's current enters X2, whose impedance is 1/gm of the VG-side cascode.
    Above gm/(2 pi Cc), about 8 MHz, X2 follows VOUT and the compensating current stops rising with frequency.
    From 1 to 10 mA the crossover lies at 15 to 35 MHz, above that corner and above the output pole, so VG and
    VOUT integrate together and the phase nears -180 deg.
54. **Mend, attempt 2: a lower tail, quieter detectors and a smaller Cc.** The tail at 3.6 uA lowers the
    divider path's zero (beta gm1/Cc) under the light-load crossover. Detectors idling at 25 to 100 nA (20 to 40
    reference units) cost 3 to 8 deg at 0.1 mA where 200 nA cost 14 deg. Wide, short cascodes (W 32, L 0.15)
    raise the X2 corner. In working copies the best balance reached 53 deg at its worst load, with Cc at
    1.35 pF. Cc sets the undershoot, though: 1.35 / 1.6 / 1.8 / 2.3 pF gave 185 / 167 / 151 / 122 mV, and the
    detectors then bought nothing (185 against 198 mV at best). No Cc met both.
55. **Mend, attempt 3: a Miller capacitor across the pass device.** A 0.8 pF cap_mim_m3_1 from VG to VOUT (XCM)
    keeps a capacitive path where Cc's has saturated. Its right-half-plane zero, gm of the pass device over XCM,
    lies above 500 MHz at 0.1 mA. With the tail at 3.6 uA the extracted loop read 64 to 94 deg at every load and
    corner, and the undershoot 142 / 115 / 169 mV (150 / 126 / 176 without the detectors). The dc bench failed it,
    however: 8.5 mV of systematic error and 37.0 mV in the worst of 30 mismatch samples (sigma 8.8 mV), with the
    release settling in 2.3 us. The short cascodes' lower output resistance and the halved pair gm raise the
    offset. Mirror loads at L = 4 made it worse, with 18.2 mV systematic error and 41.8 mV in the worst sample.
56. **Mend, attempt 4, kept: the Miller capacitor with the tail at 7.1 uA.** With XCM the light-load margin no
    longer needs the low tail. The tail went back to 7.1 uA and the sinks to 10.5 units (W 42). The
    cascodes stayed W 32, L 0.15, the detectors idle at 50 nA (20 units of W 4, L 4), and Cc stayed 2.3 pF. The
    loop reads 62.9 / 67.1 / 62.8 / 67.3 / 79.9 / 88.2 deg at 0.1 to 20 mA, and within 3.4 deg of the loop
    without the detectors at every load. The dc bench gives 3.1 mV, and 18.2 mV in the worst mismatch sample. The
    undershoot is 131.7 mV against 133.5 mV without the detectors. The review of the change (note 60) sent the
    sinks back to 9.6 uA.
57. **The detectors' boost at 50 nA.** The aim was detectors that are quiet in small signal and strong in a
    large step. They are quiet, but their boost is weak: a subthreshold device's current grows by e for each
    35 mV at its gate, whatever it idles at, so an idle current four times lower buys four times less boost
    from the same dip. With the tail at 7.1 uA the pair does not slew in a 1 us step, and the loop's own bandwidth
    sets the dip. Tried at tt (undershoot with and without the detectors): the tail booster XMFT at 8 and 16 units
    gave 134.9 / 134.5 and 139.4 / 135.4 mV, 14 reference units 130.2 / 131.5 mV with 5.3 deg lost at 0.1 mA,
    and 14 units with an 8-unit booster 135.4 / 132.5 mV. None was kept. A stronger boost needs a larger share
    of VOUT's dip at the detector gate (Cq against the gate's wiring), and Cq is held by the hold lift (note 27).
58. **Detectors released on RDY's edge (V12).** The hold ended on the same clock edge as RDY. The release lifted
    VG about 13 mV, and VOUT fell 27.9 mV below its final value 60 to 70 ns after RDY, outside the 2% band
    promised at RDY (wake bench, ss, 1.62 V, 100 C). Most of the kick comes from the HQN buffer switching off. Its
    tail gate going to VIN pulls HNS up, and with it VQN (about 60 mV, through the buffer's pair) and HQN
    (about 180 mV). VQN lifts QR through the rise pseudo-resistor, and the rise detector lifts VG. Fix: the
    sequencer ends the hold 7 cycles (0.7 us) before RDY (N_LEAD), and EN to RDY stays 4.03 us. At the slowest
    recovery VOUT was within 5 mV of its final value 0.5 us after the release. The count's low bits decide the
    release, so no cells were added. With the switch unchanged, VOUT from RDY on stayed within 2.9 / 1.2 / 4.9 mV
    of final (tt, slow, fast), and 3.9 mV at ss, 1.62 V, 100 C. The dip (28.2 mV) still left the band before RDY,
    though, and the wake time there read 3.40 us. The HQN tie switch XMHNK went from L = 0.15 to L = 8, so
    HQN's charge reaches VQN over about a microsecond, and the dip fell to 20.7 / 23.1 / 23.5 mV (23.5 mV at ss,
    1.62 V, 100 C). L = 2 gave 25.1 mV in a working deck. These figures come from the amplifier before notes 55
    and 56. Row `ready_band` holds the band from RDY to 3 us later.
59. **The drawn core with the new devices.** XCM stands at the top of the capacitor column, beside the first
    channel, where a VG track joins the VG spine. Its bottom plate joins Cc's on metal3. With the references at
    20 units, the floorplan first put 40 fingers of L = 4 in one row and the core grew to 274 um wide. Half of the
    rise reference moved to the mirror-load row and half to the last row, so the core is 185 x 154 um
    (28476 um^2, against 26157 um^2 before).
60. **After the review of the mended loop.** Three faults of attempt 3 were still present in a weaker form in
    attempt 4. With 11 uA of sink current the PMOS cascodes (W 4) and the mirror sat near triode with VG at its
    top, so at fast, with no load, VOUT read 19.5 mV high (dc bench, fast), and the dc bench's 30 samples at fast
    reached 40.7 mV. The 20 reference units of W 4 doubled VQP's gate area, so at slow VQP and VQN had not settled
    when RUN began and the held gates lifted 342 mV (wake bench, slow). Fix: sinks back to 9.6 uA, PMOS cascodes
    W 16, and reference and detector units of W 1. At tt the dc bench then gave 2.0 mV, and 15.2 mV in the worst
    mismatch sample. At fast it gave 7.3 mV and the pass device leaked 0.21 uA. The loop read 60.8 deg at its worst
    load, 57.6 deg in its worst mismatch sample, and the lift at slow was 6.5 mV. At fast the detectors now cost
    undershoot in the step 0.2 us after a release (187 against 182 mV) and help in the later ones. The pull-up
    mirror at 1:2, the rise pseudo-resistor at 16 units and the pull-down at 1:8 gave 187.2 / 181.6, 187.1 / 182.1
    and 191.3 / 180.7 mV at fast, so none was kept.

## CI time and the co-simulator

61. **The macro benches' solver (V13).** With the sequencer on the kit cells' transistors, the macro benches spent
    most of their time in the sparse solver. The macro benches (startup, func, wakeload, wakefull, wake,
    shutdown, iq) and the model bench's amp_dc, amp_tran and load_transistor decks solve with KLU. Run side by
    side under the same load, each took 24 to 33% less time. Startup took 846 s with the default solver and
    582 s with KLU at tt, and 728 and 551 s at slow. Wakeload took 217 and 146 s, and wakefull 222 and 161 s. Every
    row's figure is the same to the printed digits, except func at slow, where reg_err_mv moved from 3.57975 to
    3.57985 mV, within reltol 1e-4. The tolerance of note 13 (reltol 1e-4) and the 5 ns maximum step stay. KLU
    cannot run .noise, so a noise bench needs the default solver. The longest benches are listed first in the
    configuration.
62. **The co-simulator's path lowercased (V15).** In a folder whose name has capitals, ngspice lowercased the vvp
    path in the d_cosim model's sim_args. Icarus could not open the file, ngspice only warned of mismatched input
    counts, and the run then waited at 0% CPU. The model bench passes the vvp file relative to its run folder. It
    stops a run as soon as ngspice prints that warning or Icarus's error, and holds each deck to a 3600 s safety
    stop that fails. A scratch copy with the absolute path put back failed within a second of its record
    starting.

## Behavioural model, after the loop's mend

63. **The model bench after the Miller capacitor and the 50 nA detectors.** The model bench stopped in its
    amplifier AC step at tt, because the detectors' response did not fall within the sweep. With the detectors
    idling at 50 nA, their path peaks near 2 MHz and falls only to about half by 14 MHz, where coupling past the
    path takes over, so the -3 dB search found no fall. XCM's current also appeared in every reading at the held
    VG. The Ahuja fit therefore read Cc and Cm together, and the model had no capacitor from VG to VOUT. Fix: the
    model gained `c_m`, read from the drawn capacitor, and its current is removed from the Ahuja path's readings
    and from VG's capacitance. The detectors' path is fitted as a band-pass, which gives `f_mirror`, and the rise
    detector is fitted after the fall detector's share is removed. Every fit that ends at a bound, and every value
    held at a floor, prints a warning. The README's table gives the model's agreement from the CI run.

## Shutdown after the loop's mend

64. **Shutdown current after a run, 0.589 uA.** The first CI run of the mended macro failed the shutdown row at tt
    (0.589 uA after a run, 0.076 uA from reset, limit 0.5). After EN falls, VOUT discharges through the divider
    over about 13 us, and the bench reads VIN's current 4 to 6 us after EN falls. The wide, short NMOS cascodes
    (W 32, L 0.15) still conduct while VCN decays, so they feed Cc's share of that discharge from VG, which the
    pull-up holds at VIN. Narrow cascodes cannot, and X2's junctions supply it from VSS. On the schematic (shutdown
    bench, tt) the cascodes at W 4, L 0.5 gave 0.251 uA after a run, against 0.526 uA at W 32, L 0.15, 0.533 uA at
    W 16, L 0.5 and 0.586 uA at W 16, L 0.15. A 10 fF XCM in place of 0.8 pF gave 0.471 uA, and no other change of
    note 56 moved it. Extracted, W 4, L 0.5 gave 0.390 uA and W 8, L 0.5 0.462 uA. Fix: the cascodes went back to
    W 4, L 0.5. The loop then read 57.3 deg at its worst load and 52.7 deg in its worst mismatch sample (tt,
    extracted), and the undershoot 144.3 mV against 138.6 mV without the detectors. The detectors' mirrors then
    went from 1:4 to 1:2, since at this idle current they cost more margin than they buy: at fast the worst load
    went from 53.7 to 55.3 deg (49.4 to 53.3 deg over 10 mismatch samples run at fast while designing), and the
    undershoot from 198.9 to 196.3 mV at fast (193 mV without the detectors) and from 144.3 to 140.5 mV at tt.
    The CI run that the README's table names gives the kept circuit's figures at every corner.

## The model's fit on a maintained solver, and output noise

65. **The model's fit on `scipy.optimize.least_squares` (V14).** The model bench carried its own
    Levenberg-Marquardt and grid search, and several fits ended at the edges of their grids (note 49). Every fit now
    runs the trust-region reflective method of `scipy.optimize.least_squares` within bounds. Each finite bound
    carries its reason, the fit prints its rms residual as `FIT_fit_rms_pct`, and a parameter that ends at a bound
    is printed with that bound's reason. The closed-form estimates (the pair's two poles, the Ahuja path, the slew
    and return rates) print their residuals too. The first run at tt warned that `log_is`, `log_gain` and `log_c_p`
    ended at their lower bound -inf, although those parameters have no bounds. The test for "at a bound" took a
    margin of a millionth of the range, and with both ends infinite the margin was infinite too. Fix: only a finite
    end can be reached, and a pytest case has a parameter run far out with no bound. The same run printed
    `pass_fit_rms_pct` and `detector_ac_fit_rms_pct` twice, once from the solver and once from the old report
    lines, which were removed. Runs of `signoff sim signoff/ldo.toml model` at each corner while designing gave an
    agreement of 3.9 / 4.5 / 17.5 % (tt / slow / fast). The earlier fit gave 3.8 / 2.1 / 17.6 % in the CI run of
    a324efb. Bounds still reached: the fall detector's slope factor at 3 and its v0 at -0.3 V (deep weak
    inversion, where only i_s e^(v0 / n UT) is defined), the rise detector's slope factor at 1, the pass device's
    DIBL term at 0 at slow, and the detectors' mirror pole at the top of its band. `c_x2` still comes out
    negative and is held at its floor, because the cascode's large-signal slope is steeper than the Ahuja
    path's AC time constant allows.

66. **The model's loop deck took the shell's variables for its own.** The new deck that breaks the model's loop
    between the pass drain (a new terminal PD of `model/ldo.va`) and VOUT stopped the bench with `KeyError: 'load'`.
    The bench fills its decks with Python's `string.Template`, which read the control loop's `$load`, `$curplot`
    and `$vplot` as its own fields. Fix: those are written `$$load` and so on, so that the template passes them to
    ngspice as `$load`.

67. **The model's phase margin against the transistors'.** At 0.1 mA the model reads 58.5 / 57.4 / 57.6 deg, and
    the transistors read 58.4 deg at tt (loop bench, tt, while designing) and 59.9 / 55.3 deg at slow and fast (CI run of
    a324efb). At 20 mA the model reads 106.8 / 114.6 / 107.4 deg, 8 to 10 deg above the transistors' 96.8 /
    106.8 / 96.8 deg. At tt the model's loop gain at 20 mA is 3 to 5 dB lower from DC to 1 MHz. Between 10 and 100
    MHz its phase lags 5 to 9 deg less, and the gap closes above 200 MHz. The amplifier's own responses (the pair's
    transconductance, the Ahuja path's admittance and VG's admittance, each with VG held) follow the model's to a
    few degrees up to 30 MHz, and the pass device's transconductance at 20 mA to 4 %. So the extra lag lies outside
    the fitted pieces. The model does not hold the pass device's capacitances above 300 kHz (its gate charge is
    read at 100 to 300 kHz), nor the divider's and the FB node's poles. This is printed and not mended, since no
    row judges it. The undershoot rows, which the model does serve, hold at every corner.

68. **Output noise (W5).** A `.noise` bench (the default solver, because KLU breaks `.noise`) drives VREF through
    its res_high_po source resistor. It writes the output spectrum at 20 and 1 mA with that resistor's two parts,
    and each device's integral. `scripts/measure.py noise` reads the density at a frequency (log-log
    interpolation) and the rms over a band (each interval taken as a power law, so that white and 1/f noise are
    integrated exactly). It was tested on white, 1/f and summed spectra with known integrals, and on a lone
    res_high_po against 4kTR from its own DC resistance. It agrees to 1e-5 at 1 kHz and 100 kHz, and with
    ngspice's own integral to 1e-4. At tt the bench gives 361 uVrms at 20 mA and 383 uVrms at 1 mA from 10 Hz to 10 MHz
    (355 and 377 uVrms without the reference resistor's share, which is 68 uVrms), 984 nV/rtHz at 1 kHz and 243
    nV/rtHz at 100 kHz (`signoff sim signoff/ldo.toml noise --corner tt`). The first run of the bench's figures stopped
    in `measure.py` with a TypeError. The noise command's `--band` shared its name with the settle command's, and
    the script's check that a band is positive read the noise command's pair as one number. Fix: the noise command
    keeps its band under its own name. The error amplifier gives 65 % of the noise power and the bias generator 26 %. The largest devices are
    the PMOS source of the NMOS cascodes' gate bias VCN, the diode that sets VCN, and the bias generator's two
    mirror devices, each about 100 uVrms. Behind them come the folding sinks' fingers at about 60 uVrms each. The
    datasheet gives each block's share from the CI run. Mending W5 (keeping the bias lines' noise out of VOUT and
    lowering the sinks' share) changes the amplifier and is not made yet. It stands in `signoff/pending`, and the
    plan's aim of 150 uVrms is a stretch row.

69. **The planted narrow pass device stopped the model bench.** In the first CI run with the model's loop deck,
    the planted fault (pass device 200 um in place of 2000 um) was no longer caught. The model bench stopped at tt
    and slow in its loop step, because a pass device that cannot carry 20 mA leaves the model's return ratio under
    1 at every frequency, so there is no margin to read. The long record never ran, and `burst_undershoot` gave no
    value instead of failing. Fix: a model loop without a margin is printed as a warning and its figure is left
    out (no row reads it), and the bench goes on to the rows' figures. In that run the faulty circuit's model read
    402 mV of undershoot at slow (limit 250) and disagreed with its transistors by 56 % at tt.

## Fast load edges and the detectors' boost (review of the mended loop, W1)

Figures in notes 71 to 76 come from working copies: scratch decks that run a changed schematic of ldo_ea with
every wire capacitor of the extraction added (for the nets that still exist), with the load bench's circuit and
steps of 0.1 to 20 mA with 100 ns edges at 5 us, 0.2 us after a release, 0.5 us after a release and once more
settled. "With / without" is the same macro with VOUTQ on VOUT or on VSS. The working copy of the landed circuit
read 287.9 mV on the first 100 ns step at tt, against 290.2 mV on the extracted core.

70. **Where a 100 ns dip is set.** With 100 pF on VOUT each mA of shortfall moves VOUT 10 mV per ns, and VOUT
    reaches its lowest point about 20 ns after the edge starts, with the load at only 4 to 6 mA. In that time VG has
    already fallen about 0.22 V, mostly by coupling from VOUT through XCM and the pass device's gate-drain
    capacitance. A boost only lowers this dip if it takes tens of microamps from VG within about 10 ns. The bench
    `fastload` prints the figures with and without the detectors at every corner, and its rows `undershoot_fast`,
    `overshoot_fast` and `qfg_benefit_fast` are missed (tt: worst dip 487 mV, the step 0.2 us after a release among
    them, release peak 377 mV, benefit -4.3 %; `signoff sim signoff/ldo.toml fastload --corner tt`, extracted core).
71. **Attempt 1: a second stage with a dead band, loads on the detector references.** The fall detector's drain (GN)
    was loaded by 4 units of the rise reference's NMOS on VQN, and GN drove an NMOS sink (W 4, L 0.5) on VG
    directly, with the mirror image on the rise side. At rest GN sits at 10 mV and the sink is off. The first dip
    was unchanged (288.4 mV against 284.4 mV without), and the step 0.2 us after a release dipped 1.46 V. Cause: a
    dip drives QR below VQN, and the rise pseudo-resistor, which conducts freely that way, pulled VQN to 70 mV. The
    loads went off, GN rose to VIN, and both sinks fought each other through VG.
72. **Attempt 2: the same stage with loads on the main bias lines.** The loads moved to VBN and VBP (1.5 and 0.5
    uA), and the detectors went to W 2, L 1 and W 2, L 0.5 (0.61 and 0.17 uA at rest) so that GN charges faster. GN
    now reached 0.75 V 40 ns after the edge, but the loop became a relay: VOUT swung between 0.82 and 1.75 V after
    the first step (tt). A sink whose gate can rise to VIN is far too strong.
73. **Attempt 3: a mirror with a dead zone.** A diode on GN and GP turns the stage into a mirror that passes only
    the detector's current above its load (1:4 and 1:10 into VG). It is stable, and the release peak fell from 398
    to 350 mV at tt, but the first dip stayed at 288 mV (1:4) and 289 mV (1:10). The steps soon after a release
    dipped deeper (510 against 341 mV), because the rise side still held VG up. GN reached the mirror's threshold
    after VOUT had passed its lowest point.
74. **Attempt 4: class-AB boosters on capacitively coupled sources.** Two 2.3 pF capacitors from VOUTQ drive the
    sources of an NMOS cascode on VCN (drain VG, source held by a 2 uA sink on VBN) and of a PMOS cascode on VCP
    (drain VG, source fed by a PMOS copy of the same current, so that the two idle currents cancel at VG). A fast
    dip then takes up to Cb dV/dt from VG with no mirror in the way. With W 8, L 0.15 and W 5.4, L 0.5, the worst
    100 ns dips were 207.7 / 169.3 / 249.8 mV against 289.3 / 242.3 / 365.9 mV without (tt / slow / fast), and the
    release peaks 231.5 / 198.6 / 262.8 mV. An earlier pair, whose PMOS source current was not a copy of the NMOS
    one, gave 95 against 146 mV on a 1 us step at tt, and with the QFG detectors' plates on VSS it gave the same
    figures, so the detectors added nothing to the boosters. But the loop lost 17 deg: `pm_min` 43.3 against 60.7
    deg without (loop bench, tt, working copy). Above its corner gm/(2 pi Cb), about 2 MHz, each booster is a
    transconductance of some tens of microsiemens from VOUT to VG, of the order of the main path's. The PMOS booster
    also needs its source above VG, which at fast and no load (VG 0.42 V below VIN) left it in triode with a gate on
    VKP or an lvt device, so that Cb hung on VG.
75. **Attempt 5: the same boosters idling at about 0.1 uA.** The small-signal share fell but did not vanish
    (`pm_min` 53.3 against 59.7 deg), and the benefit fell with it, to 15 % on the first step at tt (242 against 286
    mV) and 19 % at fast (286 against 353 mV). A capacitively coupled subthreshold device needs n UT ln(Cb dV/dt /
    I0) of swing before it carries the displacement current, which at 0.1 uA is most of the dip.
76. **Attempt 6: the boosters' sources clamped by current-limited followers.** To keep the idle loop as it is, the
    fall booster's source was held by an lvt follower on VCN (W 4, L 0.15) whose drain is fed by a 3 uA PMOS limit,
    with a 1 uA sink on the source. Slow movements of VOUT are then taken by the follower and never reach the
    booster, and only a fall faster than about 0.9 V/us (2 uA over 2.3 pF) lets the source go. The fall side alone
    cut the first 100 ns dip from 285.4 to 265.4 mV at tt (booster W 8) and from 289.6 to 252.3 mV (W 32), and from
    350.5 to 304.4 mV at fast (W 32), 7 to 13 %. The idle booster moved VOUT up by 3.7 and 12 mV. The current still
    has to come from a swing at the booster's gate-source, so the source falls by n UT ln(I / I0) before the booster
    carries the displacement current, and that swing is taken out of the dip. The rise side, its PMOS mirror image,
    had its source below VG with the gate on VCP (VCP is about 0.9 V at tt), so the PMOS booster conducted from VG
    into its own source and VOUT settled 67 mV high. The rise side was not mended.
77. **Where this leaves the boost.** Every fast path tried so far is either linear at rest, and then it moves the
    loop like a larger Ahuja capacitor (notes 53, 74 and 75), or it has a dead band, in voltage or in slope, and
    then it wakes after the 20 ns in which a 100 ns dip is made or gives too little (notes 71 to 73 and 76). None
    met both the benefit and the 5 deg rule. The three rows stand in `signoff/pending` with these attempts (notes 71
    to 76). What is left to try is a dead band that is not reached through the detector's own exponential: a boost
    stage kept just below its threshold by a replica, so that a few tens of millivolts at its input turn it fully
    on, with its gain limited so that the relay of note 72 cannot form.

## The bias generator's start with its real load (review of the mended loop, W2)

78. **The bias bench loaded each line with half its real load.** In BIAS, QFG_HOLD is high, so the hold buffers'
    tails hang on the bias lines: VBN feeds 27 gates in ldo_ea and VBP 44, where the bench had 20 units on each.
    With the lines' real gates and the amplifier's extracted wiring on them (`benches/bias_load.sp`, also used by
    the model's bias deck) the start took 0.980 / 0.986 / 0.918 us (tt / slow / fast) and 1.031 us at ss, 1.62 V,
    100 C, against the 0.8 us row. The kick was not the cause. A softer kick (the injector at L 1 or 2) and an
    earlier end of the kick (4 sense units) changed it by less than 10 ns. The tail after the kick sets the time:
    each line settles with a time constant of about 0.2 us, because 0.5 pF (VBN) and 1.1 pF (VBP) hang on a 1 uA
    diode. A buffered VBP line (four NMOS copies into four PMOS diodes) started in 0.292 us at tt, but the PMOS unit
    current fell 4.1 % at slow, because the copies sit at a lower drain voltage than the core's. Fix: each diode of
    the core is built from parallel units that each still carry 1 uA, so the lines keep their values and gain the
    transconductance to settle their load. Scaling the PMOS and NMOS sides by 4 x 1, 2 x 2, 3 x 2 and 4 x 2 gave
    0.533 / 0.547 / 0.446 / 0.402 us at tt and 0.442 / 0.580 / 0.480 / 0.426 us at ss, 1.62 V, 100 C. The 4 x 2 core
    was kept (M3 4 units, M1 and M4 2 units, M2 32 units, R four parallel strings). It starts in 0.402 / 0.340 /
    0.362 us on the bench, 0.426 us at ss, 1.62 V, 100 C, and 0.411 / 0.326 / 0.373 / 0.468 us in the macro's own
    blocks, and the unit currents are unchanged to 0.3 %. It costs about 4 uA of quiescent current (41.1 uA at tt,
    limit 45). The output noise at 20 mA fell from 361 to 336 uVrms at tt, since the wider mirror devices make less
    noise. Figures from `signoff sim` runs of the bias, wake, iq, shutdown and noise benches at tt and of the bias
    bench at each corner; the CI run that the README names gives them all.
79. **The model's detector fit found no peak at slow.** The first CI run with the new bias core stopped the model
    bench at slow ("the detectors' path shows no peak within the sweep"), so `burst_undershoot` and
    `model_agreement_corners` had no value there and the planted narrow pass device could not be caught. With
    the wider bias diodes the detectors' band-pass path at slow no longer falls before the coupling past it
    rises: |h| only flattens (slope 0.12 between 4 and 10 MHz, against a peak near 5 MHz at tt). Fix: where |h|
    never falls, its flattest point stands for the peak, and the fit runs up to where the coupling's rise has
    half the slope, which a pytest case checks on a band-pass path hidden under 200 fF. At slow the fit's rms is
    then 20.6 % and the model agrees with the transistors within 4.1 % (`signoff sim signoff/ldo.toml model
    --corner slow`).

## Run time of the clocked benches

80. **Solver settings tried on the clocked macro benches, none kept.** The first 6 us of the startup bench at tt
    (`signoff sim` run folder, rerun by hand with `rusage all`) took 18597 Newton iterations over 3404 accepted and
    685 rejected time points, 79 s alone. Three quarters of the load time is device evaluation, and about 950
    transistors are evaluated at every iteration, 600 of them in the sequencer's kit cells. With the clock source
    held low (a diagnostic) the same span took 2838 iterations and 18 s, so the 10 MHz clock's edges cost about
    4.5 times the rest. Eight copies run at once took 135 to 159 s each, so the 8 cores give about 4.3 times one
    run, not 8, and CI is bound by the sum of its runs. The settings measured against it:

    | setting | iterations | time, run side by side | what went wrong |
    |---|---|---|---|
    | as landed (reltol 1e-4, trapezoidal, 5 ns maximum step, KLU) | 18597 | 128 s | |
    | default reltol (1e-3) | 9594 | 49 s alone | startup at fast: after the brown-out RDY rose with PRE and QFG_HOLD still high, and VOUT stayed at 0 (the flop upsets of note 13) |
    | device bypass (`bypass=1`) | 18655 | 108 s | wake at slow: hold lift 10.33 against 9.70 mV; at the default reltol the load bench's undershoot moved from 140.19 to 149.96 mV |
    | sine into the clock buffer (no source corners) | 14436 | 101 s | wake at slow: BIAS_EN toggled at every edge and RDY rose 22 ns after EN, because the steps no longer break at the clock edges |
    | sine and bypass | 15494 | 91 s | as above |
    | ITL4 50 | 18597 | | none: the rejected points come from the truncation error, not from Newton |
    | maximum step 20 ns | 16862 | | not pursued (9 %) |
    | TRTOL 20 | 12447 | | not run further: a looser truncation test is the hazard of note 13 |

    The macro benches keep their settings. In the model bench, every point of amp_dc's sweeps falls back to gmin
    stepping (196 of 196 at slow, 268 s in CI). ITL2 500, `noopiter` and RSHUNT of 1e12 to 1e14 left it so or made
    it slower. GMIN 1e-12 cut it to 61 points and the deck's time to about half, and its four output currents
    moved by at most 3e-11 A (the largest are 5.6 uA), so amp_dc alone now runs at GMIN 1e-12. The other cut is in
    pytest: the kit resistor's two ngspice runs, each spending about 40 s reading the kit's library, now start
    together.

## Output noise (review of the mended loop, W5)

81. **The cascodes' gate line reaches VOUT through Cc, and the sinks were the largest source.** Both NMOS cascodes
    follow VCN as source followers, so X1 and X2 both carry VCN's noise. X2 also carries Cc, so that noise drives
    jw Cc v(VCN) through the cascode into VG, and the mirror cannot cancel it because X1 carries only tens of fF. An
    AC probe on the schematic gave VOUT/VCN of 0.066 at 100 kHz, 0.40 at 1 MHz and about 0.5 above 3 MHz. VCN sits on
    the 4.2 uS diode XMCN, so XMB1's noise, the diode's own and the bias generator's VBP noise all appear there.
    Note 68 called the spectrum flicker-dominated and ranked the sinks per finger. In fact the 10 Hz to 10 MHz rms is
    mostly thermal noise above 100 kHz, and each sink was the largest single source (about 160 uVrms on the
    schematic, 141 of it thermal). Fix kept: the folding sinks go from W 36 L 4 to W 16.8 L 8, which halves their
    transconductance at the same current, and their line's diode goes to W 2 L 8. With W 18 the sinks carried
    10.2 uA, because the narrow diode's threshold sits higher, so their width was trimmed to W 16.8 (9.66 uA).
    Tried and not kept: XCB, a 34 x 34 um MIM (Cc's size) from X1 to VSS, balances the two X nodes and took the bias
    generator's share from 127 to 17 uV. It cost the 1 us step 7.6 mV, because the pair's share of an edge charges
    2.3 pF at X1 before the mirror passes it on, and it made the wake with no load ring. In the CI run of 6ad122f,
    which carried it, VOUT stood 99 mV off its final value in the microsecond before RDY and 66 mV off after RDY at
    tt (85 and 18 mV at fast), ringing with a period of about 1.4 us, against 11 and 3 mV without it. The wakeload
    row reads only 8 to 12 us, so it still passed (3.1 mV). A 2.1 pF MOS capacitor on VCN gave 233 uVrms on the
    schematic, but it held VCN up after EN fell, so the cascodes fed VOUT's discharge from VG and the shutdown current
    rose to 0.65 uA (0.61 uA with a PMOS from VCN to VSS gated by VBN). More tail current cut the noise further but
    cost 10 deg at light load. Figures on the extracted amplifier at tt (`signoff sim` of the noise, load, fastload
    and wakeload benches in scratch clones, and the CI run of 6ad122f):

    | | as landed before | sinks and diode (kept) | sinks, diode and XCB |
    |---|---|---|---|
    | output noise at 20 mA without VREF's resistor, uVrms | 328.5 | 299.6 | 230.4 |
    | undershoot, 1 us edges, with / without the detectors, mV | 140.2 / 138.8 | 143.8 / 140.6 | 151.4 / 147.2 |
    | VOUT's largest distance from its final value after RDY, no load, mV | 2.9 | 2.9 | 66.4 |

    In the CI run of 25247ec, which carries the kept change, the noise is 299.6 / 251.7 / 334.3 uVrms (tt / slow /
    fast), the 1 us step dips 143.8 / 112.5 / 201.2 mV, the worst 100 ns dip is 508.7 mV at tt against 486.1 before,
    and the loop's worst margin is 56.8 / 55.8 / 54.5 deg against 57.6 / 56.4 / 55.3.
    The plan's 150 uVrms needs VCN's path closed without a pole at X1 (a filtered VCN that is discharged when EN
    falls) and then more input-pair transconductance or less current in the folding branch.

82. **A dead-band fall booster straight into VG (W1, attempt 7).** A new lvt detector on QF (W 2, L 1) drives a node
    NB against a 2 uA sink on VBN; an NMOS follower from VCN holds NB just below the threshold of a 1:16 mirror into
    VG, so the booster idles at a few nA. When a dip turns the detector past its sink, NB floats up by about 0.15 V
    within 10 ns of the edge, and the mirror takes tens of uA from VG. On the schematic with the extracted wire caps
    (before note 81's change) it gave qfg_benefit_fast of 24.5 / 2.2 / 24.0 % (tt / slow / fast; dips 296.3 / 227.0 /
    334.7 mV against 392.7 / 232.2 / 440.4 without the detectors), with the loop within 2 deg of the loop without
    them at every corner, 58.1 deg over ten mismatch samples at tt, iq 1.8 uA higher and shutdown and wake unchanged.
    A detector-to-sink ratio of 1:1.33 (detector W 1, L 0.5) reached 44 / 20 / 42 %, but mismatch let the mirror
    conduct at rest and two of ten samples fell to 2 and 18 deg. At slow the follower holds NB at 0.135 V against
    0.318 V at tt, far under the mirror's threshold at -40 C, so the first step hardly gains. It was not landed: the
    benefit misses at every corner and the rise side has no booster. Next: take NB's rest level from a replica of
    the mirror diode, so that it idles a fixed 50 to 100 mV under its threshold at every corner. The premise of note
    57 was also measured: an lvt W 1 L 4 detector at 50 nA is in moderate inversion, and 215 mV more gate drive takes
    it only from 55 nA to 0.43 uA, so the boost has to come from a dead band and a floating node, not from the
    detector's own exponential.

## The fall booster (review of the mended loop, W1)

83. **Attempt 8: the booster's rest level from a replica.** The follower of note 82 gives way to an NMOS clamp
    (XMFK) whose gate NG comes from a replica: 1 uA from VBP through 8 clamp units (XMFRK) and 24 diode units
    (XMFRM). NB then rests 0.25 to 0.28 V under the mirror diode's threshold at every corner, and the mirror XMFX takes
    tens of nA from VG at rest. Variants were run on the schematic with the wire caps of the previous extraction
    (`signoff sim ... --schematic` in scratch clones; the new nets NB, NG and NR carried no wire caps there):

    | variant | qfg_benefit_fast, tt / slow / fast (%) | what went wrong |
    |---|---|---|
    | detector W 2 at 30 % of its sink, replica of 20 diode units | 25.4 / 9.8 / 27.9 | the dead band at slow (detector at 26 % of its sink) leaves the first step to the 20 ns before NB moves |
    | detector W 4 at 59 % of its sink, mirror W 16, L 0.5 | 39.0 / 21.1 / 42.9 | VOUT 42 mV high at fast: an idle current I on VG unbalances the pair by I / gm, about 38 mV at VOUT for each uA |
    | the same with a copy of the idle current on PG | 46.0 / 22.5 / 41.8 | the copy misses whenever NB and NR part: +10 to +15 mV at fast, -19 to -28 mV in other variants |
    | mirror idling at 50 nA | 49.5 / 28.5 / 43.1 | the loop lost 19 deg at 100 uA (43.2 against 62.6 deg at tt) and the dc error rose to 18 mV: at rest the mirror passes I_M / I_K of the detector's transconductance, times its ratio |
    | kept: clamp replica 8 units wide, 24 diode units, XMFX L 0.25, detector W 5 | 48.5 / 29.3 / 46.4 | (tt from 6 diode units against 32 clamp units, fast from 4 against 32, the same rest level) |

    The kept circuit lost 2.8 deg at 100 uA, tt, and 3.6 deg at fast against the loop without the detectors. On the
    extracted core it missed at slow. The first drawing ran NB, NG and NR to the column of spines across the core:
    NB carried 58 fF of wiring, 11 fF of it beside VG, which holds NB down while VG falls. Their spines are now
    drawn beside the last row (`LOCAL` in `layout/ea_core.py`), and NB carries 34 to 36 fF (35.8 fF in the CI run of ec7a062). Figures on the extracted core
    (`signoff sim signoff/ldo.toml fastload|loop --corner C` in scratch clones):

    | mirror | qfg_benefit_fast, tt / slow / fast (%) | worst dip with / without, tt (mV) | largest peak after a release, fast, with / without (mV) | loop at 100 uA, fast, with / without (deg) |
    |---|---|---|---|---|
    | diode L 0.5, output W 8 L 0.25, spines in the column | 51.9 / 15.3 / 41.1 | 240.2 / 499.5 | 516 / 461 | 51.9 / 56.4 |
    | the same, spines beside the last row | 53.8 / 16.8 / 43.2 | 230.3 / 498.8 | 502.3 / 459.6 | 52.0 / 56.4 |
    | one length, 1:16 (output W 8) | 45.6 / 15.7 / 38.2 | 272.2 / 500.0 | 425.6 / 459.1 | 53.4 / 56.5 |
    | one length, 1:24 (output W 12, 36 replica diode units), kept | 50.6 / 15.2 / 38.9 | 247.5 / 500.7 | 426.0 / 459.8 | 53.1 / 56.5 |
    | one length, 1:32 (output W 16) | 51.6 / - / 40.0 | 242.1 / 500.6 | 467.3 / 460.3 | 52.4 / 56.4 |

    With the diode twice the output's length the mirror gains about 13 at rest (5 to 23 over the corners, where
    both sit in weak inversion) and up to 32 while the boost runs. That cut the tt dip most, but at fast the booster
    fired again as VOUT fell back from the release's peak and drove it 502 mV above its settled level, 43 mV more
    than without the detectors. The cause is the one below: after a release QF ends under its rest. With one length
    the idle current follows the replica (20 nA into VG at tt on the schematic, 79 to 98 uA at the peak of a settled
    step, 219 uA on the step 0.2 us after a release), and the 1:24 mirror was kept, the largest that raised no
    peak above the release's own at fast.

    At slow the worst dip is the first step's, made within 20 ns of the edge (note 70), and the booster turns on too
    late to cut it by a quarter. The detector carries 54 % of its sink there (59 % at tt, 62 % at fast). A sink that tracks the
    detector (a replica detector on VQP, the sink at 1.5 times its current) gained 1 to 2 % at slow (16.6 to 18.2 %)
    and cost 0.6 uA (iq 44.1 uA against the 45 uA row), so it was not kept. qfg_benefit_fast stays missed at slow
    and undershoot_fast at fast. After a release the booster also holds VOUT high: while VOUT falls back from its
    peak, QF ends 50 to 60 mV under its rest, because the fall pseudo-resistor refills it at about 50 nA, so the
    mirror keeps taking 1 to 2 uA from VG for about 1 us. The settle bench's release took 1.42 us with the detectors
    against 0.33 us without them (tt, diode at L 0.5; limit 3 us).

    In the CI run of ec7a062, which carries the kept circuit, the worst 100 ns dip is 247.5 / 200.3 / 298.0 mV with
    the detectors against 500.7 / 236.3 / 487.4 mV without them (tt / slow / fast; benefit 50.6 / 15.2 / 38.9 %),
    the largest peak after a release 384.8 / 262.0 / 426.0 mV against 410.7 / 263.3 / 459.8 mV, and the 1 us step
    dips 122.2 / 102.7 / 144.9 mV against 142.4 / 112.5 / 201.5 mV. The loop's worst margin is 56.1 / 55.5 / 53.1 deg
    against 57.6 / 56.3 / 56.5 deg without the detectors, and 54.0 deg over 10 mismatch samples at tt. The quiescent
    current is 43.5 uA at tt. Two figures moved the wrong way and are not studied yet: PSRR at 100 kHz fell to
    21.9 / 20.5 / 23.3 dB from 24.7 / 21.9 / 26.9 dB, and the model's margin at 0.1 mA now reads 21 to 26 deg under
    the transistors' (both in `signoff/pending`).
