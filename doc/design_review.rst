Second design review: cases that held for the plan
===================================================

A second reading of the plan and the specification, with nothing simulated, gave five cases. Each was run on the
first circuit with the shortest bench that shows it. All five held for the plan: cases 1, 3 and 5 as faults of the
circuit, mended at the cause; cases 2 and 4 as benches the plan lacked, now built, which the circuit passes. The
project's own rows that keep each case are in ``signoff/ldo.toml``; the first review (R1 to R9) and all five cases
are tabled in the project's Review table. Figures are from ``signoff sim signoff/ldo.toml BENCH --corner tt`` on the
schematic, before and after each mend; the figures at every corner are those of the CI run tabled in the README.

1. **VIN moved while the detectors are live.** The fall detector is a PMOS with its source on VIN and its gate held
   on Cq; VIN rising 1.62 to 1.98 V over 10 us raised its gate-source voltage with the step. The ``linestep``
   bench (awake at 0.1 and at 20 mA, VIN stepped up and back, error 10 us after each ramp) read VOUT 79 mV high at
   tt. Mended in the detectors' pseudo-resistors: a replica-biased PMOS returns the gate at about 50 nA, fast
   enough to follow the ramp and slow enough to hold a load step's dip: 4.7 mV. Rows ``vin_step_light`` and
   ``vin_step_full``, every corner.

2. **A loaded wake that could stick low after the detectors' release.** Held for the plan as a gap: no bench woke
   the macro into a load, and the wake row uses 1 mA. The ``wakeload`` and ``wakefull`` benches wake the macro
   unloaded and drawing 20 mA, at every corner, and judges each one's settled error after READY (rows
   ``wake_no_load`` and ``wake_full_load``). The circuit did not stick: within 8 mV at every corner, since the
   hold lasts to READY, 4 us after EN, past the slowest of these wakes.

3. **Shutdown current measured only from reset.** The ``shutdown`` bench measures from reset and again after a wake
   and EN falling, and prints the larger. After a run the macro drew 0.82 uA: VOUT discharging through the divider
   pulled the held fall-detector gates down through Cq, so the detectors conducted from VIN. Mended by parking the
   detectors' hold levels off (at VIN for the fall detectors, at VSS for the rise detector) while BIAS_EN is low:
   0.25 uA. Locked row ``shutdown``.

4. **No-load stability never simulated.** Held for the plan as a gap: the quiescent bench prints an average, and
   the dc bench an operating point, neither of which can show a ringing output. The ``noload`` bench leaves only
   the divider's 10 uA, kicks the output with 1 mA, and reads the peak error over its last 10 us at every corner
   (row ``no_load``). The circuit settled within a few mV at every corner.

5. **Bursts after a release judged only on the model.** The ``load`` bench repeats the 0.1 to 20 mA step 0.2, 0.5
   and 1 us after a release and prints the worst step as ``undershoot_mv``. The release's overshoot opened the rise
   detector, whose held gate kept pulling VG up into the next step: 232 mV with the detectors against 217 mV
   without. Mended by letting the rise detector's gate return within a few hundred ns (its pseudo-resistor eight
   times its replica): 162 mV with the detectors, 216 mV without. The model's comparison on the same sequence is
   not built yet; the rule is in the model's entry of the pending list (the burst record must include steps
   0.2, 0.5 and 1 us after a release, on the model and the transistors alike).

Review of the first circuit: the loop
=====================================

The first whole circuit was read and simulated at tt, slow and fast, and its loop found weaker than its printed
margins. Each case below was mended by sizing alone (no block added and no topology changed, so no second reading
of the architecture was needed) and is kept by a project row at every corner in ``signoff/ldo.toml``. Figures are
tt / slow / fast with the error amplifier extracted from its drawn layout, from ``signoff sim`` runs of the bench
named; the CI run's figures are in the README.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - fix
     - covered by
   * - V1: at 0.1 mA a 20 uA load step rebounded 30% of its dip with the detectors (none without), and the margin
       printed at 0.1 mA (175 to 188 deg) said nothing, since the return ratio is not minimum phase there
     - serious
     - Cc 2.3 pF and Cq 0.37 pF (design notes 23 to 27); the light-load loop is judged closed; rebound
       2.6 / 0.09 / 8.9%, output impedance peak over the bare 100 pF 4.6 / 4.6 / 4.8 dB
     - smallstep bench (rows ``rebound_light``, ``rebound_full``, at most 20%) and zout bench (rows
       ``zout_peak_light``, ``zout_peak_full``, at most 6 dB)
   * - V2: gain margin 7 dB at 20 mA, set by the X2 and VG poles near 30 MHz
     - serious
     - folding sinks 9.6 uA (the X2 pole moves up); 15.4 / 16.4 / 15.8 dB with the drawn X2
     - loop bench, ``measure.py gm`` (rows ``gm_light``, ``gm_full``, at least 10 dB); the high-frequency peak of
       |T| is printed as ``tpeak_*_db``
   * - V3: the detectors rang after a load release
     - moderate
     - damped with V1; settled within 5 mV 0.32 / 0.34 / 0.22 us after the step's edge and 0.94 / 1.04 / 0.71 us
       after the release's
     - settle bench (rows ``settle_step``, ``settle_release``, at most 3 us); overshoot printed
   * - V4: a 1 us VIN rise left VOUT 48 mV high 10 us later at slow
     - serious
     - the smaller Cq, which the pseudo-resistor returns faster; 3.9 / 3.7 / 3.0 mV at 0.1 mA, 4.2 / 4.1 / 4.9 mV
       at 20 mA
     - linestep bench with 1 us edges as well as 10 us ramps (rows ``vin_step_light``, ``vin_step_full``, 40 mV)
   * - V5: VG does not follow VIN (PSRR 10.5 dB at 100 kHz)
     - moderate (stretch row)
     - two attempts recorded (design note 30), neither kept; 15.8 / 13.9 / 17.8 dB at 100 kHz
     - psrr bench (stretch row ``psrr_stretch``), which also prints 1 kHz, 10 kHz, 1 MHz and the worst over 1 kHz
       to 100 MHz
   * - V6: the hold buffers' stability was a hand estimate
     - moderate
     - none needed: 91 / 104 / 91 deg (P), 88 / 98 / 89 deg (N)
     - holdloop bench (rows ``hold_p_pm``, ``hold_n_pm``, at least 45 deg)
   * - V7: files open with summaries and explain in paragraphs
     - style
     - every netlist, bench, RTL file, script and the Makefile opens with a title line, with short labels above
       groups; the explanations moved to the datasheet and the design notes
     - reading the files (style is not checked in CI)
   * - V8: a hand-written Verilog and Liberty parser in ``scripts/netlist_to_spice.py``
     - ecosystem
     - Yosys writes the gate netlist as JSON (``scripts/netlist_json.tcl``) and ``scripts/netlist_to_spice.py``
       orders each cell's pins as the kit's .subckt lines do, for the synthesised and the final netlist alike
     - ``make seq`` and ``make seq-final`` in every build, and the converter's pytest cases

Review of the landed macro (V9 to V15)
======================================

The macro that had reported SIGNOFF PASS was read again, benches were run singly, and the loop findings were
checked on a known loop. V14 (the model's fit) was mended with the model's next revision, after the others.
Figures are tt / slow / fast with the error amplifier extracted from its layout. The CI run that the README's table
comes from gives them at every corner.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - fix
     - covered by
   * - V9: the loop bench combined its two injections with the wrong sign, so every loop figure was wrong (206
       deg printed at 0.1 mA where the loop had 36 deg)
     - serious
     - the bench writes the raw vectors of both injections at six loads, and ``measure.py`` combines them with
       Ti = (1 - i)/i and reads the margin as a principal value (design note 51)
     - pytest cases on analytic loops with a finite driver impedance and on small ngspice decks that write
       their vectors as the bench does, so that either sign slip fails
   * - V10: 28 to 38 deg of phase margin between 0.1 and 3 mA
     - serious
     - a Miller capacitor (0.8 pF) from VG to VOUT beside the Ahuja Cc, PMOS cascodes W 16, detectors idling at
       50 nA (design notes 53 to 57, 60 and 64, four recorded attempts)
     - loop bench at 0.1, 0.3, 1, 3, 10 and 20 mA (rows ``pm_light``, ``pm_full``, ``pm_min``, and
       ``pm_min_mismatch`` over 10 mismatch samples, at least 45 deg)
   * - V11: the 20 mA loop sat on its limits (46 deg, gain margin bound 9 dB)
     - serious
     - with V10
     - rows ``pm_full``, ``gm_full``; the gain margin is bounded at the sweep's top where the phase never meets
       -180 deg (design note 52)
   * - V12: the detectors were released on RDY's edge, and VOUT left the 2% band 60 ns after RDY
     - moderate
     - the sequencer releases the hold 7 cycles before RDY, and the HQN tie switch is long (design note 58)
     - wake bench (row ``ready_band``, at most 27 mV from RDY to 3 us later, every corner); the sequencer's
       testbench checks the release's cycle
   * - V13: CI had reached its 30 minutes
     - moderate
     - the macro benches and three model decks solve with KLU, which leaves every row's figure unchanged to the
       printed digits; the longest benches start first
     - the CI budget in the README, from the CI run
   * - V14: the model's fit was written by hand (its own Levenberg-Marquardt and grid search), several fits ended
       at their grid edges, and the model read 17.5% low at tt (limit 20) and 26.1% at fast
     - moderate
     - every fit runs ``scipy.optimize.least_squares`` within bounds, each finite bound with its reason, printed
       when a fit ends on it; every fit prints its rms residual; the model's loop is broken at the pass drain as
       on the transistors, and its margins at 0.1 and 20 mA are printed (design notes 65 to 67 and 69)
     - project row ``model_agreement_corners`` (at most 20 % at every corner): 3.9 / 4.5 / 17.5 %; pytest cases
       on fits that end at a bound and on a parameter without bounds
   * - V15: the model's long record hung under a folder whose name has capitals
     - serious
     - the co-simulator gets a path relative to the run folder, and the bench stops at once when ngspice reports
       that the co-simulator did not load
     - ``.ci/run`` run from a folder with capitals (README)

Review of the mended loop
=========================

The mend of V10 adds a compensation path, so one reviewer who had no part in it read the change against the
specification and worked cases through it on the extracted amplifier. The first three findings were on an
intermediate version, with the tail at 3.6 uA and the sinks at 11 uA. Each is mended in the kept version and shown
by the row named.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - fix
     - covered by
   * - VG no longer reached its top at fast. With 11.6 uA through the PMOS cascode (W 4) it sat in triode, VOUT
       read 1.428 V at no load (dc bench, fast) and the pass device leaked 3.3 uA
     - critical
     - tail back to 7.1 uA, sinks back to 9.6 uA, PMOS cascodes W 16
     - dc bench at every corner (``vout_accuracy``), passleak bench (``pass_leakage``), noload bench
   * - mismatch at slow reached 63 mV (dc bench, 30 samples), from the mirror load's mismatch over the halved
       pair gm, with the mirror near triode
     - critical
     - with the above
     - ``vout_mismatch`` (30 samples at tt), and the dc bench's samples at slow and fast run while designing
   * - the held detector gates lifted 342 mV at slow: the 20 reference units doubled VQP's gate area, so VQP and
       VQN had not settled when RUN began
     - serious
     - reference and detector units of W 1, which halve VQP's gate area against the first circuit
     - wake bench (``qfg_hold_lift``, ``qfg_hold``, every corner)
   * - the wake took 4.5 us at slow and RDY came with VOUT 4.7% low, since the low tail slews Cc and the Miller
       capacitor slowly
     - serious
     - tail back to 7.1 uA
     - rows ``wake`` and ``ready_band``
   * - the detectors hardly boost: at 50 nA idle their peak currents are a third of what they were
     - moderate
     - attempts recorded (design note 57); none kept. The detectors' benefit is printed beside the undershoot
     - load bench (``undershoot_mv`` and ``undershoot_noqfg_mv``)
   * - the compensation is no longer Ahuja alone: with Cc alone the margin is 38 deg at 3 mA, with the Miller
       capacitor alone 41 deg at 0.1 mA
     - moderate
     - both capacitors are kept and documented as the amplifier's compensation (README, datasheet). The Ahuja
       capacitor holds the light-load loop and sets the load-step response, and the Miller capacitor holds
       1 to 20 mA. Attempts with Cc alone are design notes 53 and 54
     - loop bench at six loads
   * - (found by the CI run of the kept version, not by the reviewer) after a run, shutdown drew 0.589 uA at tt
       (limit 0.5): the wide NMOS cascodes fed VOUT's discharge through Cc from VG, which is parked at VIN
     - serious
     - NMOS cascodes back to W 4, L 0.5 (design note 64)
     - shutdown bench (``shutdown``, after a run and from reset)
   * - the datasheet and the design notes did not describe the change
     - minor
     - design notes 51 to 59, datasheet regenerated from the CI run
     - the datasheet's figures against the run's ``spec/values.csv``

The reviewer found nothing at these points: the Miller capacitor's right-half-plane zero (about 420 MHz at 0.1 mA),
headroom at ss, -40 C, 1.62 V and 20 mA (VG 0.389 V, every device saturated), line regulation, PSRR and the
quiescent current.

Review of the fall booster
==========================

The booster of design note 83 changes the amplifier's topology, so one reviewer who had no part in it read the block
and its layout rows against the specification, the plan and design notes 70 to 82. The reviewer ran the fastload and
settle benches and operating points at every corner on the schematic, 30 dc mismatch samples at tt and fast, and
read the designer's extracted runs. Each finding and what was done:

.. list-table::
   :header-rows: 1

   * - finding
     - severity
     - what was done
     - shown by
   * - the figures behind the change came from the schematic with the previous extraction's wire caps, which hold no
       NB, NG or NR. Extracted, the benefit was 15.3 % at slow, the worst dip 288.6 mV at fast, and the release peak
       at fast rose to 516 mV with the detectors against 461 mV without
     - blocking
     - NB, NG and NR get their spines beside the last row (NB from 58 to 36 fF of wiring), the mirror is built at
       one length, and the variants were judged on the extracted core (design note 83). The benefit at slow and the
       dip at fast stay missed and stand in ``signoff/pending``. The largest peak after a release at fast is now
       lower with the detectors than without (426.0 against 459.8 mV in the variant runs)
     - rows ``qfg_benefit_fast``, ``undershoot_fast`` and ``overshoot_fast`` at every corner
   * - after a release QF ends 50 to 60 mV under its rest and the mirror keeps taking 1 to 2 uA from VG, so VOUT stays
       up to 110 mV high for about 1 us; the release's settling time tripled, and the benefit of the steps soon
       after a release is partly this offset (per settled step the benefit is 29 to 37 % on the schematic)
     - should fix
     - not mended; recorded in design note 83 and in ``signoff/pending``
     - row ``settle_release`` (3 us) at every corner
   * - the mirror's diode (L 0.5) and output (L 0.25) differ in length, so the idle ratio runs from 5 to 23 with VG
       and temperature, and the idle current into VG from 17 to 139 nA over corners and mismatch
     - should fix
     - mended: the diode, its 36 replica units and the output are all L 0.25, 1:24. With the longer diode the tt
       dip was lower (230.3 against 247.5 mV), but at fast the booster fired again after a release and drove VOUT
       502 mV above its settled level (design note 83). The idle current into VG is 20 nA at tt on the schematic
     - rows ``vout_accuracy`` and ``vout_mismatch``
   * - the loop was not shown under mismatch for the landed circuit
     - should fix
     - the loop bench's 10 samples were run on the extracted core at tt
     - row ``pm_min_mismatch``
   * - the replica's units are ``m=`` copies, which the reviewer read as one mismatch draw
     - note
     - not changed: the kit scales each device's mismatch by its area times ``mult`` (the copies' draw falls as
       their count grows), as checked for the same question in an earlier landing
     - none
   * - NB beside HNS (14.5 fF), NG beside VG and QF (12 fF each), the clamp at one end of its replica units, the
       detector and its sink rows away from the fall reference and XMB3
     - should fix
     - the local spines removed NB's coupling to HNS and NG's to VG and QF; the clamp now sits in the middle of its
       eight replica units. The detector stays in the last row, beside the rest of the booster
     - the extracted netlist (NB 35.8 fF in the CI run of ec7a062, none of it to HNS; NG 0.6 fF to VG and 0.8 fF to QF)
   * - comments in the block claimed a rest level 0.1 V under the threshold, a detector at 60 % of its sink, a 1:20
       mirror and an unchanged idle loop
     - note
     - the comments now give the measured rest level (0.25 to 0.28 V under the threshold, operating points at every corner), the mirror's one ratio and no claim on the loop
     - the block in ``spice/ldo_ea.sp``

The reviewer found nothing at these points: shutdown (in OFF, QF sits at VIN and the mirror leaks 0.39 nA), the wake
and its hold lift, dc accuracy over 30 mismatch samples (20.3 mV at tt, 24.3 mV at fast) and output noise. Not checked
by the reviewer: NB, NG and NR through BIAS and RUN, wake and shutdown at the crossings, a burst of releases, and
the model's agreement.

Findings W1 to W5 of the review of the mended loop
==================================================

.. list-table::
   :header-rows: 1

   * - finding
     - fix
     - shown by
     - status
   * - W1: the QFG detectors buy nothing, and the datasheet asks for edges of 1 us or slower
     - the fastload bench (100 ns edges, with and without the detectors) and its rows; a fall booster that takes
       current from VG once a dip passes a replica-set dead band (design note 83, read by the reviewer above),
       after seven attempts (design notes 70 to 77 and 82)
     - rows ``undershoot_fast``, ``overshoot_fast`` and ``qfg_benefit_fast`` at every corner in the CI run of ec7a062
     - in part: the worst 100 ns dip is 247.5 / 200.3 / 298.0 mV with the detectors against 500.7 / 236.3 / 487.4 mV without
       (tt / slow / fast), a benefit of 50.6 / 15.2 / 38.9 %. The benefit misses at slow, the peak after a release
       (384.8 / 262.0 / 426.0 mV) at every corner, and the booster has no rise side; in ``signoff/pending``
   * - W2: the bias generator started into half its real load
     - the bias bench loads each line with the gates it feeds in BIAS; the bias core's diodes are built from
       parallel 1 uA units (design note 78)
     - row ``bias_start`` at every corner, and the bias bench at the crossings
     - done
   * - W3: the datasheet's prose contradicted the run it cites
     - the datasheet is generated whole from the run folder by ``scripts/datasheet.py``
     - ``tests/test_datasheet.py`` on a recorded run
     - done
   * - W4: a newcomer's main job failed on a fresh machine
     - ``requirements.txt``, installed by ``.ci/run`` and named in the README's set-up
     - ``make characterise`` after the set-up in a new virtual environment (README)
     - done
   * - W5: output noise of 361 uVrms with no figure in the datasheet
     - the noise bench with each block's share in the datasheet; longer folding sinks halve their
       transconductance (design note 81)
     - the noise bench at every corner in the CI run of ec7a062; stretch row ``noise_full``
     - in part: 292.3 against 328.5 uVrms at tt without the reference resistor. VCN's path into VG is open
       (a twin of Cc on X1 closed it but made the wake with no load ring), in ``signoff/pending``
