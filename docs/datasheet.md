# hasty-rail LDO datasheet

hasty-rail is a capacitor-less low-dropout regulator for SKY130 (sky130A, 1.8 V devices). It delivers 1.35 V at up
to 20 mA from a 1.62 to 1.98 V supply into the 100 pF of on-chip decoupling that a receive or clock-recovery domain
already carries, and needs no external capacitor. You can switch it off between bursts of traffic: at typical it
draws about 0.4 uA asleep with its clock running, and it is back in regulation about 2 us after
you raise EN.

The error amplifier is a folded cascode with cascode (Ahuja) compensation and a Miller capacitor across the pass
device. Quasi-floating-gate (QFG) detectors,
coupled to the output through small capacitors, add tail current and gate drive while the output moves, and also
on a fast rise of VIN, which they read as a dip of VOUT. At rest they add almost nothing, so the macro idles at about
43 uA at typical and still answers a full load step.

<!-- generated: run -->
Every figure of the run in this datasheet, in its tables and its text, is written by `scripts/datasheet.py` from `docs/datasheet.md.in` and the CI run of commit ec7a062 (.ci/run on a clean clone beside a copy of shared/, empty HOME, 2026-12-26); signoff run ended SIGNOFF OPEN on `ldo` (45 of 48 rows met, 4 of 4 planted faults caught) and SIGNOFF PASS on `ldo_ea` (1 of 1 row met, 1 of 1 planted fault caught).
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

With 100 ns edges the worst dip reaches 298 mV and a release peaks 426 mV
above the settled output, against the 250 mV band. With 100 pF on VOUT such a dip is made within about 20 ns of the
edge's start. The fall booster takes current from the pass gate within that time at tt and fast, and the table shows
what it buys. At slow it turns on too late to lower the first step's dip by much. It has no rise side, so keep
release edges at 1 us or slower where the peak after a release matters. Bursts that start 0.2 to 1 us after a
release are covered by the load bench and by the model's long record.

The table gives the worst dip of four 0.1 to 20 mA steps with the detectors and with their capacitors on VSS, and
the figure of merit of capacitor-less regulators, C_L dV I_Q / dI^2 (the response time of Hazucha et al.,
"Area-efficient linear regulator with ultra-fast load regulation", IEEE JSSC 2005), at tt with C_L 100 pF and a
19.9 mA step.

<!-- generated: load transients -->
| edges | corner | dip with detectors (mV) | dip without (mV) | benefit (%) | figure of merit (ps) |
|---|---|---|---|---|---|
| 1 us | tt | 122.2 | 142.4 | 14 | 1.34 |
| 1 us | slow | 102.7 | 112.5 | 8.7 | - |
| 1 us | fast | 144.9 | 201.5 | 28 | - |
| 100 ns | tt | 247.5 | 500.7 | 51 | 2.72 |
| 100 ns | slow | 200.3 | 236.3 | 15 | - |
| 100 ns | fast | 298 | 487.4 | 39 | - |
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
is small too. During a wake, two unity-gain hold buffers hold QF and QR at copies of their bias levels, and they are
switched off 0.7 us before RDY.

A fall booster takes current from VG itself. Its lvt detector on QF works against a sink of two unit currents. While
the detector carries less than its sink, a clamp holds the booster's node NB about 0.25 V under the threshold of a
mirror into VG, so the mirror idles at tens of nA. A dip that turns the detector past its sink lets NB float up
within the edge, and the mirror then takes about 0.1 mA from VG. The clamp's gate comes from a replica of the clamp
and the mirror's diode, so the rest level follows the corner.

## Electrical characteristics

Each figure below is taken from the run named above. The minimum and maximum are over the three corners (or over
the mismatch samples or the temperatures, where the row says so), and the typical value is at tt (the mean, for the
mismatch samples). A row run only once, at the one corner or by the one tool its source names, gives its figure as
typical and leaves the minimum and maximum empty: the quiescent and shutdown currents are judged at tt alone and
bound no other corner.
The error amplifier is simulated from its extracted layout in every bench that contains it. The other analog blocks
are schematics with estimated wire loads, and the sequencer runs on the transistors of the kit's standard cells.

<!-- generated: characteristics -->
| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| Output voltage | VIN 1.8 V, 0.1 mA | 1.3510 | 1.3515 | 1.3523 | V | dc bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output error, worst | VIN 1.62 to 1.98 V, 0 to 20 mA | 1.45 | 2.06 | 7.06 | mV | dc bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output error, mismatch | 30 samples, worst over VIN and load | 1.21 | 7.32 | 15.9 | mV | dc bench, tt, 30 samples; ldo_ea extracted, other blocks schematic |
| Load regulation | 0.1 to 20 mA, VIN 1.8 V | 0.46 | 0.57 | 2.06 | mV | dc bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Line regulation | VIN 1.62 against 1.8 V, 20 mA, -40 and 100 C | 0.152 | - | 0.509 | mV | line bench, slow; ldo_ea extracted, other blocks schematic |
| Quiescent current | enabled, no load, CLK running |  | 43.5 |  | uA | iq bench, tt; ldo_ea extracted, other blocks schematic |
| Shutdown current | EN low, CLK running |  | 0.39 |  | uA | shutdown bench, tt; ldo_ea extracted, other blocks schematic |
| Wake time | EN rising to VOUT within 2 %, 1 mA | 1.81 | 2.17 | 2.75 | us | wake bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| EN to RDY | 10 MHz CLK | 4.03 | 4.03 | 4.03 | us | wake bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| VOUT after RDY | largest |VOUT - final| over 3 us, 1 mA | 0.527 | 0.682 | 0.841 | mV | wake bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Undershoot | 0.1 to 20 mA, 1 us edges, worst of four steps | 103 | 122 | 145 | mV | load bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Undershoot, detectors off | the same, Cq on VSS | 112 | 142 | 201 | mV | load bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Undershoot, 100 ns edges | 0.1 to 20 mA, worst of four steps, two soon after a release | 200 | 247 | 298 | mV | fastload bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Undershoot, 100 ns edges, detectors off | the same, Cq on VSS | 236 | 501 | 501 | mV | fastload bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Release peak, 100 ns edges | 20 to 0.1 mA, above the settled output | 262 | 385 | 426 | mV | fastload bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Release peak, 100 ns edges, detectors off | the same, Cq on VSS | 263 | 411 | 460 | mV | fastload bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Settling after a step | 0.1 to 20 mA, to 5 mV | 0.204 | 0.301 | 0.409 | us | settle bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Settling after a release | 20 to 0.1 mA, to 5 mV | 0.991 | 1.21 | 1.21 | us | settle bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Phase margin | 0.1 mA | 53.1 | 56.6 | 58.6 | deg | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Phase margin | 20 mA | 98.1 | 98.1 | 108 | deg | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Phase margin, worst load | 0.1, 0.3, 1, 3, 10 and 20 mA | 53.1 | 56.1 | 56.1 | deg | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Phase margin, worst load, detectors off | the same, Cq on VSS | 56.3 | 57.6 | 57.6 | deg | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Phase margin, worst load, mismatch | 10 samples, 0.1 to 20 mA | 54 | 55.8 | 57.7 | deg | loop bench, tt, 10 samples; ldo_ea extracted, other blocks schematic |
| Gain margin | 0.1 mA (a bound, see the notes) | 13.9 | 14.4 | 14.4 | dB | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Gain margin | 20 mA (a bound, see the notes) | 24.8 | 24.8 | 25.1 | dB | loop bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| PSRR | 1 kHz, 20 mA | 54 | 56.6 | 57.4 | dB | psrr bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| PSRR | 100 kHz, 20 mA | 20.5 | 21.8 | 23.3 | dB | psrr bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| PSRR | 1 MHz, 20 mA | 8.86 | 10.6 | 11.7 | dB | psrr bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Error after a VIN step | 1.62 to 1.98 V, 1 us edges, 10 us later, 20 mA | 0.587 | 1.23 | 1.37 | mV | linestep bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output after start-up | VIN ramp 0 to VIN in 20 us, EN high | 1.3507 | 1.3513 | 1.3516 | V | startup bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Pass leakage | VG at the amplifier's top, VOUT 1.35 V | 0 | 6.94e-05 | 0.182 | uA | passleak bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Bias start-up | BIAS_EN rising to 5 % of the final current | 0.34 | 0.402 | 0.402 | us | bias bench, tt, slow, fast; schematic |
| Testbench mismatches | sequencer against its reference model |  | 0 |  | count | rtl bench, one run; Icarus, RTL and synthesised gate netlist |
| Unknown outputs after reset | sequencer, Icarus |  | 0 |  | count | rtl bench, one run; Icarus, RTL and synthesised gate netlist |
| Route violations | sequencer, stock flow |  | 0 |  | count | flow bench, one run; routed database of the stock flow |
| Setup slack | ss_n40C_1v60, 5 % derate |  | 19 |  | ns | flow bench, one run; routed database of the stock flow |
| Hold slack | ss_n40C_1v60, 5 % derate |  | 0.895 |  | ns | flow bench, one run; routed database of the stock flow |
| Setup slack | ff_100C_1v95, 5 % derate |  | 19.7 |  | ns | flow bench, one run; routed database of the stock flow |
| Hold slack | ff_100C_1v95, 5 % derate |  | 0.237 |  | ns | flow bench, one run; routed database of the stock flow |
| Output noise density | 1 kHz, 20 mA (.noise estimate) | 705 | 740 | 740 | nV/rtHz | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise density | 100 kHz, 20 mA (.noise estimate) | 189 | 198 | 198 | nV/rtHz | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise density | 1 kHz, 1 mA (.noise estimate) | 707 | 742 | 742 | nV/rtHz | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise density | 100 kHz, 1 mA (.noise estimate) | 190 | 198 | 198 | nV/rtHz | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise | 10 Hz to 10 MHz, 20 mA (.noise estimate) | 254 | 300 | 334 | uVrms | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise, without VREF's resistor | the same, its share taken out | 248 | 292 | 324 | uVrms | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise | 10 Hz to 10 MHz, 1 mA (.noise estimate) | 279 | 321 | 359 | uVrms | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Output noise, without VREF's resistor | the same, its share taken out | 273 | 313 | 349 | uVrms | noise bench, tt, slow, fast; ldo_ea extracted, other blocks schematic |
| Undershoot, model | the load bench's steps | 100 | 127 | 148 | mV | model bench, tt, slow, fast; model, fitted from block simulations |
| Undershoot, model, detectors off | the same | 120 | 141 | 177 | mV | model bench, tt, slow, fast; model, fitted from block simulations |
| Model against transistors | undershoot, same load sequence | 1.98 | 3.87 | 3.87 | % | model bench, tt, slow, fast; model, fitted from block simulations |
| Phase margin, model | 0.1 mA, loop broken as on the transistors | 32.3 | 35.4 | 40.4 | deg | model bench, tt, slow, fast; model, fitted from block simulations |
| Phase margin, model | 20 mA, loop broken as on the transistors | 108 | 108 | 116 | deg | model bench, tt, slow, fast; model, fitted from block simulations |
| Undershoot over the long record | model, EN and load bursts | 99.8 | 127 | 148 | mV | model bench, tt, slow, fast; model, fitted from block simulations |
<!-- end: characteristics -->

The loop is broken between the pass drain and VOUT and measured by voltage and current injection at 0.1, 0.3, 1,
3, 10 and 20 mA. The phase margin is the principal value at each crossover. The gain margins are lower bounds,
because the phase of the loop gain never reaches -180 deg below 1 GHz. Each figure is the smaller of the bound from
the nearest approach of the loop gain to -1 and the attenuation at 1 GHz.

The detectors lower the worst undershoot by 9.8 to 57 mV, which the two undershoot rows show.

The error after a VIN step is read from 10 us after each edge, not during it. A 1 us rise of VIN across its range
lifts VOUT by a few hundred millivolts for several microseconds (seen in a simulation of the macro outside the run
named above, which reads VOUT during no VIN edge): QF refills through its pseudo-resistor at about 50 nA and lags
VIN, so the fall detectors and the fall booster, whose sources are at VIN, read the lag as a dip of VOUT and pull VG
down until QF catches up. Large, fast ripple on VIN raises VOUT's mean for the same reason.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise figures are
estimates from `.noise` on the regulating circuit with its controls tied to run (the sequencer and the clock are not
in the bench). VREF is driven through its source resistor, a res_high_po of about 18 kOhm, whose noise is in the
figures; the rows without it take that resistor's two parts out in power. The density and the integral are read
from the spectrum by `scripts/measure.py noise`, and ngspice's own integral of every device follows. The
table below gives each block's share of the integrated noise (10 Hz to 10 MHz) at each corner and load, as an rms
and as a share of the power (the rms figures add in quadrature), and the devices that give the most.

The density falls from about 740 nV/rtHz at 1 kHz to about 200 nV/rtHz at 100 kHz at tt, and most of
the integral lies above 100 kHz, where the noise is thermal. The main contributors are bias lines that reach VG unrejected. In the extracted amplifier, x88 and x111
are XMB1 and XMCN of the schematic, the PMOS source (W 2, L 2) and the diode (W 0.42, L 8) that set the NMOS
cascodes' gate VCN. In the bias generator, XM3 and XM1 are its mirror's diode-connected devices. Then come the
18 kOhm reference resistor, the W 4.2, L 8 fingers on vbnw of the folding sinks XMS1 and XMS2, and the divider's
units. The resistor and the divider are amplified by the closed loop's gain of 1.35 / 0.4. The pass device and the pull-up give almost
nothing. The sinks were made longer to lower their share (design note 81). Keeping the bias lines' noise out of VOUT
is still open (W5 in `signoff/pending`), and the plan's aim of 150 uVrms without the reference resistor is not met.

<!-- generated: noise -->
| block | tt, 20 mA | slow, 20 mA | fast, 20 mA | tt, 1 mA | slow, 1 mA | fast, 1 mA |
|---|---|---|---|---|---|---|
| xea | 251 uV, 70 % | 216 uV, 73 % | 273 uV, 67 % | 269 uV, 70 % | 238 uV, 73 % | 295 uV, 67 % |
| xbias | 127 uV, 18 % | 102 uV, 16 % | 143 uV, 18 % | 137 uV, 18 % | 114 uV, 17 % | 156 uV, 19 % |
| xdiv | 81.1 uV, 7.3 % | 66.1 uV, 6.8 % | 98 uV, 8.6 % | 84.6 uV, 7 % | 70.1 uV, 6.3 % | 103 uV, 8.2 % |
| xrref | 66.6 uV, 4.9 % | 54.2 uV, 4.6 % | 80.4 uV, 5.8 % | 69.5 uV, 4.7 % | 57.6 uV, 4.3 % | 84.4 uV, 5.5 % |
| xpass | 1.78 uV, 0.0035 % | 1.43 uV, 0.0032 % | 2.08 uV, 0.0039 % | 3.79 uV, 0.014 % | 3.07 uV, 0.012 % | 4.63 uV, 0.017 % |
| xpu | 0.297 uV, 9.8e-05 % | 0.107 uV, 1.8e-05 % | 4.31 uV, 0.017 % | 0.226 uV, 5e-05 % | 0.137 uV, 2.4e-05 % | 3.75 uV, 0.011 % |
| xtie | 0.000498 uV, 2.8e-10 % | 0.000389 uV, 2.4e-10 % | 0.000544 uV, 2.7e-10 % | 0.00059 uV, 3.4e-10 % | 0.000496 uV, 3.2e-10 % | 0.000636 uV, 3.1e-10 % |
| all | 300 uV | 254 uV | 334 uV | 321 uV | 279 uV | 359 uV |

The devices that give the most at tt, 20 mA (names as in the run's netlist; the error amplifier's are the extractor's):

| device | what | rms | share of the power |
|---|---|---|---|
| xdut.xea.x88 | pfet_01v8 W 2 L 2, d vcn, g VBP, s VIN | 106 uV | 13 % |
| xdut.xea.x111 | nfet_01v8 W 0.42 L 8, d vcn, g vcn, s VSS | 101 uV | 11 % |
| xdut.xbias.xm1 | nfet_01v8 W 1 L 2, d VBN, g VBN, s VSS | 80.9 uV | 7.3 % |
| xrref | res_high_po W 1 L 56, vrefs to vref | 66.6 uV | 4.9 % |
| xdut.xbias.xm3 | pfet_01v8 W 2 L 2, d VBP, g VBP, s VIN | 64.6 uV | 4.6 % |
| xdut.xea.x38 | nfet_01v8 W 4.2 L 8, d VSS, g vbnw, s x1 | 54.8 uV | 3.3 % |
| xdut.xea.x63 | nfet_01v8 W 4.2 L 8, d x1, g vbnw, s VSS | 54.8 uV | 3.3 % |
| xdut.xea.x32 | nfet_01v8 W 4.2 L 8, d x1, g vbnw, s VSS | 54.8 uV | 3.3 % |
| xdut.xea.x293 | nfet_01v8 W 4.2 L 8, d VSS, g vbnw, s x1 | 54.8 uV | 3.3 % |
| xdut.xea.x45 | nfet_01v8 W 4.2 L 8, d VSS, g vbnw, s x2 | 52.6 uV | 3.1 % |
| xdut.xea.x48 | nfet_01v8 W 4.2 L 8, d x2, g vbnw, s VSS | 52.6 uV | 3.1 % |
| xdut.xea.x259 | nfet_01v8 W 4.2 L 8, d x2, g vbnw, s VSS | 52.6 uV | 3.1 % |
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

The error amplifier's core as drawn by `layout/ea_core.py` (30645 um^2 in the sign-off run's LVS).

## Behavioural model

`model/ldo.va` is a Verilog-A model of the macro's analog part for OpenVAF, with the pins of `ldo_analog` and the
pass device's drain PD, which is tied to VOUT in use (the model's loop bench puts its probe between them). It
carries records too long for transistors, such as milliseconds of wakes, sleeps and load bursts. Its parameters are
fitted at each corner from simulations of the blocks in the same CI run, and the model is then run against the
transistors on the load bench's sequence. The long record runs about 1 ms of ten wakes, each with a 20 mA step and
bursts 0.2, 0.5 and 1 us after a release, with the sequencer's RTL in Icarus through ngspice's d_cosim. On the load
bench's steps the model's undershoot is 3.9 % above the transistors' at tt, 2.4 % below at slow and 2.0 % above at fast. Its phase margin is up to 26.3 deg off at 0.1 mA and reads 8.0 to 11.3 deg high at 20 mA (design note 67). The
model is fitted at each corner by `scipy.optimize.least_squares` within bounds, each of which has a reason that the
bench prints when a fit ends on it. The fitted parameters of the run named above follow, as the model
bench prints them (SI units), and then each fit's rms residual (relative to the data) and the bench's warnings.

<!-- generated: model -->
| parameter | tt | slow | fast |
|---|---|---|---|
| `c_c_drawn` | 2.33e-12 | 2.62e-12 | 2.06e-12 |
| `c_c_fitted` | 2.43e-12 | 2.71e-12 | 2.17e-12 |
| `detector_ac_peak_ua_per_v` | 3.1 | 2.45 | 3.62 |
| `detector_ac_share_pct` | 6.32 | 3.92 | 7.35 |
| `detector_ac_pole_hz` | 8.91e+06 | 1.78e+07 | 1.12e+07 |
| `detector_fall_gm_us` | 49.4 | 62.6 | 37.9 |
| `detector_rise_gm_us` | 1.92 | 1.55 | 0.525 |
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
| `i_tail` | 7.88e-06 | 5.56e-06 | 1.08e-05 |
| `gm` | 6.73e-05 | 5.85e-05 | 8.15e-05 |
| `v_os` | 0.000352 | 0.000307 | -6.76e-05 |
| `r_out` | 3.15e+07 | 3.98e+07 | 6.65e+06 |
| `vg_top` | 0.0725 | 0.063 | 0.0837 |
| `vg_bottom` | 0.0761 | 0.0583 | 0.0993 |
| `v_knee` | 0.0678 | 0.0527 | 0.0842 |
| `p_cgs_off` | 1.3e-12 | 1.37e-12 | 1.28e-12 |
| `p_cgd_off` | 1.45e-13 | 1.38e-13 | 1.87e-13 |
| `p_cch` | 1.02e-12 | 1.05e-12 | 9.56e-13 |
| `p_xd` | 0.4 | 0.428 | 0.357 |
| `p_vcg` | 0.773 | 0.941 | 0.55 |
| `p_vc` | 0.0845 | 0.01 | 0.111 |
| `c_m` | 8.12e-13 | 9.14e-13 | 7.16e-13 |
| `f_pair` | 2.75e+07 | 2.51e+07 | 3.03e+07 |
| `c_out` | 1.95e-13 | 1.98e-13 | 1.94e-13 |
| `c_c` | 2.43e-12 | 2.71e-12 | 2.17e-12 |
| `f_mirror` | 8.91e+06 | 1.78e+07 | 1.12e+07 |
| `i_cas` | 6.45e-06 | 5.25e-06 | 8.04e-06 |
| `g_cas` | 0.000103 | 9.83e-05 | 0.000109 |
| `c_x2` | 1e-15 | 1e-15 | 1e-15 |
| `c_q` | 3.74e-13 | 4.24e-13 | 3.27e-13 |
| `c_qf` | 1.82e-13 | 1.73e-13 | 1.92e-13 |
| `c_qr` | 2.24e-13 | 2.22e-13 | 2.58e-13 |
| `i_prf` | 3.84e-08 | 2.63e-08 | 5.16e-08 |
| `i_prr` | 4.46e-07 | 4.21e-07 | 5.55e-07 |
| `r_prf` | 2.94e+05 | 3.53e+05 | 2.59e+05 |
| `r_prr` | 5.52e+04 | 7.58e+04 | 3.6e+04 |
| `f_is` | 2.28e-05 | 1.44e-05 | 7.11e-05 |
| `f_v0` | -0.0646 | -0.0392 | -0.124 |
| `f_n` | 1 | 1 | 1 |
| `r_is` | 0.00544 | 0.000149 | 0.000193 |
| `r_v0` | -0.3 | -0.17 | -0.3 |
| `r_n` | 1 | 1 | 1 |
| `k_tail` | 0.00151 | 0.000854 | 0.00282 |
| `g_hold` | 0.000157 | 0.0001 | 0.000184 |
| `t_bias` | 6.29e-08 | 5.41e-08 | 5.67e-08 |
| `g_pu` | 0.00113 | 0.000866 | 0.00133 |
<!-- end: model -->

<!-- generated: fits -->
| fit | rms residual at tt, % | rms residual at slow, % | rms residual at fast, % |
|---|---|---|---|
| pass_above_0u1 | 10.9 | 7.95 | 12.6 |
| pass | 5.67 | 7.06 | 4.33 |
| pair | 0.114 | 0.169 | 0.27 |
| r_out | 2.94 | 1.74 | 7.16 |
| gate_charge | 3.04 | 8.63 | 2.53 |
| pair_poles | 22.3 | 22.8 | 21 |
| ahuja_ac | 0.0195 | 0.0397 | 0.0097 |
| detector_ac | 12.6 | 18.6 | 12.3 |
| cascode | 2.95 | 2.73 | 3.13 |
| fall_slew | 11.2 | 10.6 | 10.5 |
| fall_detector | 2.27 | 2.36 | 2.48 |
| rise_slew | 6.14 | 8.89 | 4.3 |
| rise_detector | 17.8 | 13.3 | 30.5 |
| fall_return | 3.27 | 4.31 | 2.85 |
| rise_return | 1.78 | 2.23 | 1.46 |

What the model bench warned of at each corner, as it printed it:

- tt: detector_ac: log_f_pole = 16 ends at its upper bound 16: above the dip coupling past the path takes over, so the pole is held there; the detectors' mirror pole ends at the top of its band, 8.91e+06 Hz; c_x2 fitted as -1.473e-13, held at its floor 1e-15; fall_detector: n = 1 ends at its lower bound 1: a slope factor is at least 1; rise_detector: v0 = -0.3 ends at its lower bound -0.3: deep in weak inversion only i_s e^(v0 / n UT) is defined, so v0 goes down while gm holds; rise_detector: n = 1 ends at its lower bound 1: a slope factor is at least 1.
- slow: pass_above_0u1: eta = 2.404e-22 ends at its lower bound 0: drain-induced barrier lowering raises the current with VSD; pass: eta = 1.248e-18 ends at its lower bound 0: drain-induced barrier lowering raises the current with VSD; gate_charge: width = 0.01 ends at its lower bound 0.01: sharper than 10 mV the step falls between the five points read; detector_ac: log_f_pole = 16.69 ends at its upper bound 16.69: above the dip coupling past the path takes over, so the pole is held there; the detectors' mirror pole ends at the top of its band, 1.78e+07 Hz; c_x2 fitted as -1.803e-13, held at its floor 1e-15; fall_detector: n = 1 ends at its lower bound 1: a slope factor is at least 1; rise_detector: n = 1 ends at its lower bound 1: a slope factor is at least 1.
- fast: detector_ac: log_f_pole = 16.23 ends at its upper bound 16.23: above the dip coupling past the path takes over, so the pole is held there; the detectors' mirror pole ends at the top of its band, 1.12e+07 Hz; c_x2 fitted as -9.539e-14, held at its floor 1e-15; fall_detector: n = 1 ends at its lower bound 1: a slope factor is at least 1; rise_detector: v0 = -0.3 ends at its lower bound -0.3: deep in weak inversion only i_s e^(v0 / n UT) is defined, so v0 goes down while gm holds; rise_detector: n = 1 ends at its lower bound 1: a slope factor is at least 1.
<!-- end: fits -->

## Planted faults

Each fault is a patch that sign-off applies to a copy of the project. The row named must fail, or the sign-off
fails.

<!-- generated: faults -->
| fault | slip | caught by |
|---|---|---|
| `tests/faults/divider_unit_miswired.patch` | the last divider unit below FB wired from the wrong node | output error (dc bench): `vout_accuracy` 142 mV at fast, 3 of 3 outside |
| `tests/faults/pullup_gate_on_pre.patch` | the VG pull-up switch driven by PRE instead of its complement | no-load error (noload bench): `no_load` 1530 mV at tt, 3 of 3 outside |
| `tests/faults/pair_half_on_fb.patch` | one VREF half of the input pair drawn on FB | LVS of the drawn core (`ldo_ea` configuration) |
| `tests/faults/pass_width_slip.patch` | the pass device drawn 200 um wide instead of 2000 um | the model's long-record undershoot, through its fitted pass parameters: `burst_undershoot` 407 mV at slow, 1 of 3 outside |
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
- The model agrees with the transistors' undershoot within 20 % at every corner, with the least room at tt
  (3.87 %). Its phase margin at 20 mA reads 8.0 to 11.3 deg above the transistors'. Its fault (the pass device ten times
  too narrow) fails the long-record row at the slow corner only (407 mV).
- Three rows of the sign-off are stretch goals, which gate nothing. The undershoot goal (150 mV) is met at every corner, with 103 to 145 mV. The PSRR goal (25 dB at 100 kHz) is missed at every corner, with 20.5 to 23.3 dB. The noise goal (150 uV rms without VREF's resistor) is missed at every corner, with 248 to 324 uV.
