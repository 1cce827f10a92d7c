# hasty-rail LDO datasheet

hasty-rail is a capacitor-less low-dropout regulator for SKY130 (sky130A, 1.8 V devices). It delivers 1.35 V at up
to 20 mA from a 1.62 to 1.98 V supply into the 100 pF of on-chip decoupling that a receive or clock-recovery domain
already carries, and needs no external capacitor. You can switch it off between bursts of traffic: asleep it draws
about 0.4 uA with its clock running, and it is back in regulation about 2 us after you raise EN.

The error amplifier is a folded cascode with cascode (Ahuja) compensation and a Miller capacitor across the pass
device. Quasi-floating-gate (QFG) detectors,
coupled to the output through small capacitors, add tail current and gate drive only while the output moves, so
the macro idles at about 41 uA and still answers a full load step.

<!-- generated: run -->
Every figure of the run in this datasheet, in its tables and its text, is written by `scripts/datasheet.py` from `docs/datasheet.md.in` and the CI run of commit 5c57ef1 (.ci/run on a clean clone beside a copy of shared/, empty HOME, 2026-12-25); signoff run ended SIGNOFF OPEN on `ldo` (45 of 48 rows met, 4 of 4 planted faults caught) and SIGNOFF PASS on `ldo_ea` (1 of 1 row met, 1 of 1 planted fault caught).
<!-- end: run -->

## Pins

| pin | direction | description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V. Feeds every block, the sequencer included. |
| VSS | ground | |
| VOUT | output | 1.35 V, 0 to 20 mA. Needs 100 pF or more to VSS (the domain's decoupling). |
| VREF | input | 0.4 V reference. The benches drive it through 20 kOhm. |
| EN | input | Wake request, asynchronous, active high. Synchronised inside. |
| CLK | input | 10 MHz, free running, also in sleep. Loads only one clock-gate cell. |
| RST_N | input | Power-on reset, active low, asynchronous. |
| RDY | output | High once VOUT is in regulation and the detectors are released. |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 100 | C |
| Load current | 0 | | 20 | mA |
| Load step edge | 1 | | | us |
| Output capacitance | 100 | | | pF |
| VREF | | 0.4 | | V |
| CLK frequency | | 10 | | MHz |

The three corners judged in every CI run are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C) and fast (ff,
1.98 V, 100 C). Other crossings of process, supply, temperature and resistor and capacitor corners are run outside
CI by `make crossings` and recorded in `docs/crossings.md`.

## Operation

### Wake and sleep

The sequencer has four states, and the hold ends 7 cycles before RUN does. After reset it is in OFF, and EN passes a two-flop synchroniser before it acts.

| state | BIAS_EN | PRE | QFG_HOLD | RDY | length |
|---|---|---|---|---|---|
| OFF | 0 | 1 | 1 | 0 | until EN is high |
| BIAS | 1 | 1 | 1 | 0 | 8 cycles (0.8 us) |
| RUN, held | 1 | 0 | 1 | 0 | 23 cycles (2.3 us) |
| RUN, released | 1 | 0 | 0 | 0 | 7 cycles (0.7 us) |
| READY | 1 | 0 | 0 | 1 | until EN is low |

In BIAS the bias generator starts from its clamped state while the pass gate is still held at VIN. In RUN the loop
takes the pass gate and VOUT rises, while the detector gates are held at their bias levels so that the rise does
not disturb them. The hold ends 7 cycles (0.7 us) before RDY, so that the small dip of VOUT caused by the release
has settled when RDY rises. RDY rises about 4.03 us after EN (two synchroniser edges and 38 cycles). VOUT is within
2 % at every corner by then, and it stays within 2 % from then on. When EN falls, PRE and
QFG_HOLD rise and RDY falls on the first clock edge, and BIAS_EN falls on the next. If EN rises again during that
shutdown, the shutdown completes first and a full wake follows.

Every flop runs on the output of one clock-gate cell, and CLK drives nothing else, so a sleeping macro costs only
that cell's clock pin. The macro's benches simulate the sequencer from the stock OpenROAD flow's routed netlist, on
the transistors of the kit's cells, with the fill and tap cells left out because they hold no devices.

### Load transients

Keep load edges at 1 us or slower. With 100 ns edges the worst dip reaches 497 mV and a release
peaks 415 mV above the settled output, outside the 250 mV band. With 100 pF on VOUT such a dip
is made within about 20 ns of the edge's start, before the detectors take any current from the pass gate, so they
do not lower it. Bursts that start 0.2 to 1 us after a release are covered by the load bench and by the model's long
record.

The table gives the worst dip of four 0.1 to 20 mA steps with the detectors and with their capacitors on VSS, and
the figure of merit of capacitor-less regulators, C_L dV I_Q / dI^2 (the response time of Hazucha et al.,
"Area-efficient linear regulator with ultra-fast load regulation", IEEE JSSC 2005), at tt with C_L 100 pF and a
19.9 mA step.

<!-- generated: load transients -->
| edges | corner | dip with detectors (mV) | dip without (mV) | benefit (%) | figure of merit (ps) |
|---|---|---|---|---|---|
| 1 us | tt | 140.2 | 138.8 | -1 | 1.45 |
| 1 us | slow | 111 | 109.9 | -0.99 | - |
| 1 us | fast | 196.3 | 193.2 | -1.6 | - |
| 100 ns | tt | 486.1 | 466.4 | -4.2 | 5.05 |
| 100 ns | slow | 234.2 | 231.1 | -1.3 | - |
| 100 ns | fast | 497.2 | 454 | -9.5 | - |
<!-- end: load transients -->

### Circuit

The bias generator is a constant-gm beta multiplier with a res_high_po resistor and 1 uA units. Its start-up
branch is switched by BIAS_EN in both its sense and inject paths, and with BIAS_EN low every bias line is clamped
off. The divider is 27 equal res_high_po units, 19 above FB and 8 below, so the ratio is set by matching rather than
by the sheet resistance. It draws 10 uA, which is the macro's minimum load and more than five times the pass
device's leakage at its hottest corner.

The pass device is a pfet_01v8 of 2000 um by 0.18 um. That length carries 28 mA at the slow corner with 0.25 V
across it, and leaks 30 times less at the fast corner than the minimum length would.

In the error amplifier, a PMOS pair at 0.4 V common mode folds into NMOS cascodes, and a low-voltage cascode mirror
makes the pass gate VG. The Ahuja capacitor (2.3 pF) runs from VOUT to the source of the VG-side cascode, and holds
the light-load loop. Above a few MHz its current is limited by that cascode's transconductance, so a Miller
capacitor (0.8 pF) from VG to VOUT holds the loop from 1 to 20 mA. The folding sinks are 8 um long, which keeps
their transconductance, and so their noise current, low.
The fall detector's gate QF and the rise detector's gate QR are each coupled to VOUT by 0.37 pF and tied to their
bias nodes by replica-biased MOS pseudo-resistors, which pass about 50 nA in one direction and conduct freely in
the other. A fall of VOUT opens the PMOS fall detectors, which add tail current and pull the VG-side cascode's
source down through a 1:2 mirror. A rise opens the NMOS rise detector, which pushes current into the source of the
VG-side PMOS cascode through another 1:2 mirror. At rest both detectors carry one mirrored current, so their pull-down and pull-up
cancel. Each detector idles at 50 nA, so its small-signal gain stays small beside the amplifier's, and their boost
is small too (see the notes below the table). During a wake, two unity-gain hold buffers hold QF and QR at copies of
their bias levels, and they are switched off 0.7 us before RDY.

## Electrical characteristics

Each figure below is taken from the run named above. The minimum and maximum are over the three corners (or over
the mismatch samples, where the row says so), and the typical value is at tt (the mean, for the mismatch samples).
The error amplifier is simulated from its extracted layout in every bench that contains it. The other analog blocks
are schematics with estimated wire loads, and the sequencer runs on the transistors of the kit's standard cells.

<!-- generated: characteristics -->
| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| Output voltage | VIN 1.8 V, 0.1 mA | 1.3498 | 1.3498 | 1.3503 | V | dc bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output error, worst | VIN 1.62 to 1.98 V, 0 to 20 mA | 0.611 | 0.611 | 4.95 | mV | dc bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output error, mismatch | 30 samples, worst over VIN and load | 0.591 | 6.42 | 21.4 | mV | dc bench, tt, 30 samples; ldo_ea extracted, other blocks schematic |
| Load regulation | 0.1 to 20 mA, VIN 1.8 V | 0.23 | 0.26 | 1.72 | mV | dc bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Line regulation | VIN 1.62 against 1.8 V, 20 mA, -40 and 100 C | 0.141 | - | 0.149 | mV | line bench, slow; ldo_ea extracted, other blocks schematic |
| Quiescent current | enabled, no load, CLK running | 41.1 | 41.1 | 41.1 | uA | iq bench, tt; ldo_ea extracted, other blocks schematic |
| Shutdown current | EN low, CLK running | 0.388 | 0.388 | 0.388 | uA | shutdown bench, tt; ldo_ea extracted, other blocks schematic |
| Wake time | EN rising to VOUT within 2 %, 1 mA | 1.79 | 2.18 | 2.74 | us | wake bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| EN to RDY | 10 MHz CLK | 4.03 | 4.03 | 4.03 | us | wake bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| VOUT after RDY | largest |VOUT - final| over 3 us, 1 mA | 0.52 | 0.52 | 0.562 | mV | wake bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Undershoot | 0.1 to 20 mA, 1 us edges, worst of four steps | 111 | 140 | 196 | mV | load bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Undershoot, detectors off | the same, Cq on VSS | 110 | 139 | 193 | mV | load bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Undershoot, 100 ns edges | 0.1 to 20 mA, worst of four steps, two soon after a release | 234 | 486 | 497 | mV | fastload bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Undershoot, 100 ns edges, detectors off | the same, Cq on VSS | 231 | 466 | 466 | mV | fastload bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Release peak, 100 ns edges | 20 to 0.1 mA, above the settled output | 262 | 377 | 415 | mV | fastload bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Release peak, 100 ns edges, detectors off | the same, Cq on VSS | 264 | 403 | 443 | mV | fastload bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Settling after a step | 0.1 to 20 mA, to 5 mV | 0.206 | 0.314 | 0.435 | us | settle bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Settling after a release | 20 to 0.1 mA, to 5 mV | 0.327 | 0.327 | 0.691 | us | settle bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Phase margin | 0.1 mA | 55.3 | 58.4 | 59.8 | deg | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Phase margin | 20 mA | 96.8 | 96.8 | 107 | deg | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Phase margin, worst load | 0.1, 0.3, 1, 3, 10 and 20 mA | 55.3 | 57.6 | 57.6 | deg | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Phase margin, worst load, detectors off | the same, Cq on VSS | 56.8 | 58.2 | 58.2 | deg | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Phase margin, worst load, mismatch | 10 samples, 0.1 to 20 mA | 56.2 | 57.7 | 59.2 | deg | loop bench, tt, 10 samples; ldo_ea extracted, other blocks schematic |
| Gain margin | 0.1 mA (a bound, see the notes) | 14.8 | 15.1 | 15.1 | dB | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Gain margin | 20 mA (a bound, see the notes) | 24.7 | 24.7 | 25 | dB | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| PSRR | 1 kHz, 20 mA | 58.5 | 59.4 | 63.8 | dB | psrr bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| PSRR | 100 kHz, 20 mA | 22 | 24.7 | 26.9 | dB | psrr bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| PSRR | 1 MHz, 20 mA | 9.11 | 10.8 | 11.9 | dB | psrr bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Error after a VIN step | 1.62 to 1.98 V, 1 us edges, 10 us later, 20 mA | 0.611 | 0.611 | 1.46 | mV | linestep bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output after start-up | VIN ramp 0 to VIN in 20 us, EN high | 1.3493 | 1.3497 | 1.3499 | V | startup bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Pass leakage | VG at the amplifier's top, VOUT 1.35 V | 0 | 7.48e-05 | 0.2 | uA | passleak bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Bias start-up | BIAS_EN rising to 5 % of the final current | 0.34 | 0.402 | 0.402 | us | bias bench, tt, slow, fast; schematic |
| Testbench mismatches | sequencer against its reference model | 0 | 0 | 0 | count | rtl bench, one run; Icarus, RTL and synthesised gate netlist |
| Unknown outputs after reset | sequencer, Icarus | 0 | 0 | 0 | count | rtl bench, one run; Icarus, RTL and synthesised gate netlist |
| Route violations | sequencer, stock flow | 0 | 0 | 0 | count | flow bench, one run; routed database of the stock flow |
| Setup slack | ss_n40C_1v60, 5 % derate | 19 | 19 | 19 | ns | flow bench, one run; routed database of the stock flow |
| Hold slack | ss_n40C_1v60, 5 % derate | 0.895 | 0.895 | 0.895 | ns | flow bench, one run; routed database of the stock flow |
| Setup slack | ff_100C_1v95, 5 % derate | 19.7 | 19.7 | 19.7 | ns | flow bench, one run; routed database of the stock flow |
| Hold slack | ff_100C_1v95, 5 % derate | 0.237 | 0.237 | 0.237 | ns | flow bench, one run; routed database of the stock flow |
| Output noise density | 1 kHz, 20 mA (.noise estimate) | 932 | 984 | 992 | nV/rtHz | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise density | 100 kHz, 20 mA (.noise estimate) | 229 | 242 | 242 | nV/rtHz | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise density | 1 kHz, 1 mA (.noise estimate) | 932 | 984 | 992 | nV/rtHz | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise density | 100 kHz, 1 mA (.noise estimate) | 229 | 242 | 242 | nV/rtHz | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise | 10 Hz to 10 MHz, 20 mA (.noise estimate) | 282 | 335 | 375 | uVrms | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise, without VREF's resistor | the same, its share taken out | 276 | 329 | 366 | uVrms | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise | 10 Hz to 10 MHz, 1 mA (.noise estimate) | 306 | 356 | 400 | uVrms | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise, without VREF's resistor | the same, its share taken out | 301 | 349 | 391 | uVrms | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Undershoot, model | the load bench's steps | 116 | 135 | 162 | mV | model bench, tt, slow, fast; model, fitted from block simulations |
| Undershoot, model, detectors off | the same | 117 | 136 | 165 | mV | model bench, tt, slow, fast; model, fitted from block simulations |
| Model against transistors | undershoot, same load sequence | 3.71 | 3.71 | 17.6 | % | model bench, tt, slow, fast; model, fitted from block simulations |
| Phase margin, model | 0.1 mA, loop broken as on the transistors | 57.3 | 58.5 | 58.5 | deg | model bench, tt, slow, fast; model, fitted from block simulations |
| Phase margin, model | 20 mA, loop broken as on the transistors | 107 | 107 | 115 | deg | model bench, tt, slow, fast; model, fitted from block simulations |
| Undershoot over the long record | model, EN and load bursts | 116 | 135 | 162 | mV | model bench, tt, slow, fast; model, fitted from block simulations |
<!-- end: characteristics -->

The loop is broken between the pass drain and VOUT and measured by voltage and current injection at 0.1, 0.3, 1,
3, 10 and 20 mA. The phase margin is the principal value at each crossover. The gain margins are lower bounds,
because the phase of the loop gain never reaches -180 deg below 1 GHz. Each figure is the smaller of the bound from
the nearest approach of the loop gain to -1 and the attenuation at 1 GHz.

The detectors change the worst undershoot by 1.1 to 3.1 mV, and it is deeper with them than without them at every corner, which the two undershoot rows show.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise figures are
estimates from `.noise` on the regulating circuit with its controls tied to run (the sequencer and the clock are not
in the bench). VREF is driven through its source resistor, a res_high_po of about 18 kOhm, whose noise is in the
figures; the rows without it take that resistor's two parts out in power. The density and the integral are read
from the spectrum by `scripts/measure.py noise`, and ngspice's own integral of every device follows. The
table below gives each block's share of the integrated noise (10 Hz to 10 MHz) at each corner and load, as an rms
and as a share of the power (the rms figures add in quadrature), and the devices that give the most.

The density falls from about 980 nV/rtHz at 1 kHz to about 240 nV/rtHz at 100 kHz at tt, and most of
the integral lies above 100 kHz, where the noise is thermal. The main contributors are bias lines that reach VG unrejected. In the extracted amplifier, x71 and x233
are XMB1 and XMCN of the schematic, the PMOS source (W 2, L 2) and the diode (W 0.42, L 8) that set the NMOS
cascodes' gate VCN. In the bias generator, XM3 and XM1 are its mirror's diode-connected devices. The W 4.2, L 8
fingers on vbnw are the folding sinks XMS1 and XMS2. Then come the 18 kOhm reference resistor and the divider's
units, which are amplified by the closed loop's gain of 1.35 / 0.4. The pass device and the pull-up give almost
nothing. The sinks were made longer to lower their share (design note 81). Keeping the bias lines' noise out of VOUT
is still open (W5 in `signoff/pending`), and the plan's aim of 150 uVrms without the reference resistor is not met.

<!-- generated: noise -->
| block | tt, 20 mA | slow, 20 mA | fast, 20 mA | tt, 1 mA | slow, 1 mA | fast, 1 mA |
|---|---|---|---|---|---|---|
| xea | 292 uV, 76 % | 249 uV, 78 % | 321 uV, 73 % | 309 uV, 75 % | 269 uV, 77 % | 342 uV, 73 % |
| xbias | 126 uV, 14 % | 99.9 uV, 13 % | 145 uV, 15 % | 137 uV, 15 % | 113 uV, 14 % | 157 uV, 15 % |
| xdiv | 82.6 uV, 6.1 % | 66.8 uV, 5.6 % | 100 uV, 7.1 % | 86.2 uV, 5.9 % | 70.8 uV, 5.4 % | 105 uV, 6.9 % |
| xrref | 67.8 uV, 4.1 % | 54.8 uV, 3.8 % | 82.2 uV, 4.8 % | 70.8 uV, 4 % | 58.1 uV, 3.6 % | 86.2 uV, 4.6 % |
| xpass | 1.74 uV, 0.0027 % | 1.4 uV, 0.0025 % | 2.03 uV, 0.0029 % | 3.65 uV, 0.011 % | 2.96 uV, 0.0094 % | 4.45 uV, 0.012 % |
| xpu | 0.3 uV, 8e-05 % | 0.109 uV, 1.5e-05 % | 4.37 uV, 0.014 % | 0.227 uV, 4.1e-05 % | 0.138 uV, 2e-05 % | 3.8 uV, 0.009 % |
| xtie | 0.000522 uV, 2.4e-10 % | 0.000411 uV, 2.1e-10 % | 0.000557 uV, 2.2e-10 % | 0.000617 uV, 3e-10 % | 0.000523 uV, 2.9e-10 % | 0.000645 uV, 2.6e-10 % |
| all | 335 uV | 282 uV | 375 uV | 356 uV | 306 uV | 400 uV |

The devices that give the most at tt, 20 mA (names as in the run's netlist; the error amplifier's are the extractor's):

| device | what | rms | share of the power |
|---|---|---|---|
| xdut.xea.x71 | pfet_01v8 W 2 L 2, d vcn, g VBP, s VIN | 105 uV | 9.9 % |
| xdut.xea.x233 | nfet_01v8 W 0.42 L 8, d vcn, g vcn, s VSS | 101 uV | 9 % |
| xdut.xbias.xm1 | nfet_01v8 W 1 L 2, d VBN, g VBN, s VSS | 82 uV | 6 % |
| xrref | res_high_po W 1 L 56, vrefs to vref | 67.8 uV | 4.1 % |
| xdut.xbias.xm3 | pfet_01v8 W 2 L 2, d VBP, g VBP, s VIN | 63.2 uV | 3.5 % |
| xdut.xea.x132 | nfet_01v8 W 6 L 4, d x1, g vbnw, s VSS | 61.9 uV | 3.4 % |
| xdut.xea.x261 | nfet_01v8 W 6 L 4, d x1, g vbnw, s VSS | 61.9 uV | 3.4 % |
| xdut.xea.x64 | nfet_01v8 W 6 L 4, d x1, g vbnw, s VSS | 61.9 uV | 3.4 % |
| xdut.xea.x26 | nfet_01v8 W 6 L 4, d x1, g vbnw, s VSS | 61.9 uV | 3.4 % |
| xdut.xea.x28 | nfet_01v8 W 6 L 4, d VSS, g vbnw, s x1 | 61.9 uV | 3.4 % |
| xdut.xea.x203 | nfet_01v8 W 6 L 4, d VSS, g vbnw, s x1 | 61.9 uV | 3.4 % |
| xdut.xea.x35 | nfet_01v8 W 6 L 4, d VSS, g vbnw, s x2 | 59.8 uV | 3.2 % |
<!-- end: noise -->

## Plots

All plots are drawn by `scripts/plot_docs.py` from the same run, except the layout.

![load steps](load.png)

The load bench's four 0.1 to 20 mA steps at tt, with the detectors and with their capacitors on VSS.

![100 ns load steps](fastload.png)

The same steps with 100 ns edges (the fastload bench), two of them 0.2 and 0.5 us after a release, at tt.

![model](model.png)

The same steps on the transistors and on the model fitted in the same run, tt, with the model's detectors live and
disconnected.

![wake](wake.png)

A wake at 1 mA, tt and slow, with both detector gates.

![loop gain](loop.png)

Loop gain at 0.1 and 20 mA, broken between the pass device's drain and VOUT.

![PSRR](psrr.png)

![output noise](noise.png)

Output noise density at 20 and 1 mA at each corner (.noise estimates), and the part of VREF's source resistor at
tt.

![regulation](regulation.png)

VOUT at the nine operating points of the dc bench, at each corner.

![layout](ea_core.png)

The error amplifier's core as drawn by `layout/ea_core.py` (27735 um^2 in the sign-off run's LVS).

## Behavioural model

`model/ldo.va` is a Verilog-A model of the macro's analog part for OpenVAF, with the pins of `ldo_analog` and the
pass device's drain PD, which is tied to VOUT in use (the model's loop bench puts its probe between them). It
carries records too long for transistors, such as milliseconds of wakes, sleeps and load bursts. Its parameters are
fitted at each corner from simulations of the blocks in the same CI run, and the model is then run against the
transistors on the load bench's sequence. The long record runs about 1 ms of ten wakes, each with a 20 mA step and
bursts 0.2, 0.5 and 1 us after a release, with the sequencer's RTL in Icarus through ngspice's d_cosim. On the load
bench's steps the model's undershoot is 3.7 % below the transistors' at tt, 4.1 % above at slow and 17.6 % below at fast. Its phase margin agrees within 2.4 deg at 0.1 mA and reads 7.7 to 10.6 deg high at 20 mA (design note 67). The
model is fitted at each corner by `scipy.optimize.least_squares` within bounds, each of which has a reason that the
bench prints when a fit ends on it. The fitted parameters of the run named above follow, as the model
bench prints them (SI units), and then each fit's rms residual (relative to the data) and the bench's warnings.

<!-- generated: model -->
| parameter | tt | slow | fast |
|---|---|---|---|
| `c_c_drawn` | 2.33e-12 | 2.62e-12 | 2.06e-12 |
| `c_c_fitted` | 2.44e-12 | 2.72e-12 | 2.18e-12 |
| `detector_ac_peak_ua_per_v` | 1.99 | 1.92 | 2.21 |
| `detector_ac_share_pct` | 3.66 | 2.36 | 4.43 |
| `detector_ac_pole_hz` | 8.91e+06 | 1.16e+07 | 1.12e+07 |
| `detector_fall_gm_us` | 1.36 | 1.28 | 1.56 |
| `detector_rise_gm_us` | 4.1 | 6.14 | 6.45 |
| `r_div` | 1.33e+05 | 1.46e+05 | 1.2e+05 |
| `k_div` | 0.296 | 0.296 | 0.296 |
| `p_is` | 0.0584 | 0.0766 | 0.0344 |
| `p_vth` | 1.1 | 1.24 | 0.895 |
| `p_n` | 2.46 | 2.55 | 2.29 |
| `p_theta` | 46.7 | 107 | 17.9 |
| `p_lambda` | 1.23 | 1.75 | 0.82 |
| `p_eta` | 0.0159 | 1.25e-18 | 0.046 |
| `p_voff` | 0.35 | 0.515 | 0.114 |
| `p_soff` | 0.0729 | 0.055 | 0.079 |
| `i_tail` | 7.9e-06 | 5.58e-06 | 1.09e-05 |
| `gm` | 6.75e-05 | 5.87e-05 | 8.18e-05 |
| `v_os` | -0.000109 | 1.54e-05 | -0.00067 |
| `r_out` | 6.46e+07 | 6.73e+07 | 7.93e+06 |
| `vg_top` | 0.0752 | 0.065 | 0.0882 |
| `vg_bottom` | 0.0517 | 0.0399 | 0.0674 |
| `v_knee` | 0.056 | 0.0448 | 0.0696 |
| `p_cgs_off` | 1.3e-12 | 1.36e-12 | 1.27e-12 |
| `p_cgd_off` | 1.45e-13 | 1.38e-13 | 1.88e-13 |
| `p_cch` | 1.02e-12 | 1.05e-12 | 9.56e-13 |
| `p_xd` | 0.4 | 0.428 | 0.356 |
| `p_vcg` | 0.772 | 0.942 | 0.55 |
| `p_vc` | 0.085 | 0.01 | 0.111 |
| `c_m` | 8.12e-13 | 9.14e-13 | 7.16e-13 |
| `f_pair` | 2.88e+07 | 2.64e+07 | 3.19e+07 |
| `c_out` | 1.69e-13 | 1.7e-13 | 1.68e-13 |
| `c_c` | 2.44e-12 | 2.72e-12 | 2.18e-12 |
| `f_mirror` | 8.91e+06 | 1.16e+07 | 1.12e+07 |
| `i_cas` | 6.85e-06 | 5.46e-06 | 8.76e-06 |
| `g_cas` | 0.000108 | 0.000102 | 0.000116 |
| `c_x2` | 1e-15 | 1e-15 | 1e-15 |
| `c_q` | 3.74e-13 | 4.24e-13 | 3.27e-13 |
| `c_qf` | 1.29e-13 | 1.23e-13 | 1.36e-13 |
| `c_qr` | 2.27e-13 | 2.25e-13 | 2.6e-13 |
| `i_prf` | 3.94e-08 | 2.67e-08 | 5.33e-08 |
| `i_prr` | 4.5e-07 | 4.23e-07 | 5.61e-07 |
| `r_prf` | 3.31e+05 | 3.9e+05 | 3e+05 |
| `r_prr` | 5.5e+04 | 7.51e+04 | 3.6e+04 |
| `f_is` | 4.82e-06 | 8.64e-07 | 5.47e-06 |
| `f_v0` | -0.279 | -0.116 | -0.3 |
| `f_n` | 3 | 3 | 2.71 |
| `r_is` | 0.0116 | 2.08e-06 | 0.00237 |
| `r_v0` | -0.3 | -0.0489 | -0.3 |
| `r_n` | 1 | 1 | 1 |
| `k_tail` | 0.357 | 0.411 | 0.339 |
| `g_hold` | 0.000157 | 0.0001 | 0.000184 |
| `t_bias` | 6.29e-08 | 5.41e-08 | 5.67e-08 |
| `g_pu` | 0.00113 | 0.000866 | 0.00133 |
<!-- end: model -->

<!-- generated: fits -->
| fit | rms residual at tt, % | rms residual at slow, % | rms residual at fast, % |
|---|---|---|---|
| pass_above_0u1 | 10.9 | 7.95 | 12.6 |
| pass | 5.67 | 7.06 | 4.33 |
| pair | 0.113 | 0.169 | 0.271 |
| r_out | 4.75 | 2.51 | 7.67 |
| gate_charge | 3.02 | 8.54 | 2.53 |
| pair_poles | 21.8 | 22.5 | 20.5 |
| ahuja_ac | 0.00622 | 0.0141 | 0.00628 |
| detector_ac | 12.1 | 20.6 | 12 |
| cascode | 2.89 | 2.67 | 3.08 |
| fall_slew | 10.8 | 9.99 | 10.2 |
| fall_detector | 3.05 | 3.36 | 2.59 |
| rise_slew | 6.1 | 8.85 | 4.17 |
| rise_detector | 0.343 | 0.618 | 0.878 |
| fall_return | 3.12 | 4.18 | 2.74 |
| rise_return | 1.73 | 2.24 | 1.42 |

What the model bench warned of at each corner, as it printed it:

- tt: detector_ac: log_f_pole = 16 ends at its upper bound 16: above the dip coupling past the path takes over, so the pole is held there; the detectors' mirror pole ends at the top of its band, 8.91e+06 Hz; c_x2 fitted as -1.678e-13, held at its floor 1e-15; fall_detector: n = 3 ends at its upper bound 3: a slope of 3 UT per e-fold is beyond a bulk MOSFET; rise_detector: v0 = -0.3 ends at its lower bound -0.3: deep in weak inversion only i_s e^(v0 / n UT) is defined, so v0 goes down while gm holds; rise_detector: n = 1 ends at its lower bound 1: a slope factor is at least 1.
- slow: pass_above_0u1: eta = 2.404e-22 ends at its lower bound 0: drain-induced barrier lowering raises the current with VSD; pass: eta = 1.248e-18 ends at its lower bound 0: drain-induced barrier lowering raises the current with VSD; c_x2 fitted as -2.143e-13, held at its floor 1e-15; fall_detector: n = 3 ends at its upper bound 3: a slope of 3 UT per e-fold is beyond a bulk MOSFET; rise_detector: n = 1 ends at its lower bound 1: a slope factor is at least 1.
- fast: detector_ac: log_f_pole = 16.23 ends at its upper bound 16.23: above the dip coupling past the path takes over, so the pole is held there; the detectors' mirror pole ends at the top of its band, 1.12e+07 Hz; c_x2 fitted as -1.052e-13, held at its floor 1e-15; fall_detector: v0 = -0.3 ends at its lower bound -0.3: deep in weak inversion only i_s e^(v0 / n UT) is defined, so v0 goes down while gm holds; rise_detector: v0 = -0.3 ends at its lower bound -0.3: deep in weak inversion only i_s e^(v0 / n UT) is defined, so v0 goes down while gm holds; rise_detector: n = 1 ends at its lower bound 1: a slope factor is at least 1.
<!-- end: fits -->

## Planted faults

Each fault is a patch that sign-off applies to a copy of the project. The row named must fail, or the sign-off
fails.

<!-- generated: faults -->
| fault | slip | caught by |
|---|---|---|
| `tests/faults/divider_unit_miswired.patch` | the last divider unit below FB wired from the wrong node | output error (dc bench): `vout_accuracy` 140 mV at fast, 3 of 3 outside |
| `tests/faults/pullup_gate_on_pre.patch` | the VG pull-up switch driven by PRE instead of its complement | no-load error (noload bench): `no_load` 3880 mV at slow, 3 of 3 outside |
| `tests/faults/pair_half_on_fb.patch` | one VREF half of the input pair drawn on FB | LVS of the drawn core (`ldo_ea` configuration) |
| `tests/faults/pass_width_slip.patch` | the pass device drawn 200 um wide instead of 2000 um | the model's long-record undershoot, through its fitted pass parameters: `burst_undershoot` 402 mV at slow, 1 of 3 outside |
| `tests/faults/seq_shutdown_one_step.patch` | the sequencer drops BIAS_EN on the same edge as the other outputs, skipping the two-step shutdown | the sequencer's testbench (rtl bench): `seq_bench` 678 at tt |
<!-- end: faults -->

## What is not verified

- Only the error amplifier is drawn and extracted. The bias generator, divider, pull-up and pass device are
  schematics with estimated wire loads, and the macro has no top-level layout.
- Mismatch is run on the dc bench (30 samples at tt) and the loop bench (10 samples at tt).
- Whether Magic's edge capacitance beside the MIM plates (102 fF from the compensation node to VOUT) double-counts what
  the kit's MIM model already holds has not been checked.
- Noise is an estimate from `.noise` on the regulating circuit with its controls tied: the sequencer's switching,
  the clock and any periodic noise are not in it, and no row of the specification judges it.
- The sequencer's gate netlist is not checked by LVS, because the stock flow's LVS step fails as installed.
- The operating points of the func bench at slow, the wake bench at slow, the wakefull bench at slow and the wakeload bench at slow converged only through ngspice's transient fallback. The run starts from reset, so every flop starts known, but an analog node may start unsettled.
- The model agrees with the transistors' undershoot within 20 % at every corner, with the least room at fast
  (17.6 %). Its phase margin at 20 mA reads 7.7 to 10.6 deg above the transistors'. Its fault (the pass device ten times
  too narrow) fails the long-record row at the slow corner only (402 mV).
- Three rows of the sign-off are stretch goals, which gate nothing. The undershoot goal (150 mV) is missed at fast (196 mV), and met at tt (140 mV) and slow (111 mV). The PSRR goal (25 dB at 100 kHz) is missed at tt (24.7 dB) and slow (22 dB), and met at fast (26.9 dB). The noise goal (150 uV rms without VREF's resistor) is missed at every corner, with 276 to 366 uV.
