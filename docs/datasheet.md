# hasty-rail LDO datasheet

hasty-rail is a capacitor-less low-dropout regulator for SKY130 (sky130A, 1.8 V devices). It delivers 1.35 V at up
to 20 mA from a 1.62 to 1.98 V supply into the 100 pF of on-chip decoupling that a receive or clock-recovery domain
already carries, and needs no external capacitor. You can switch it off between bursts of traffic: asleep it draws
about a third of a microampere with its clock running, and it is back in regulation about 2 us after you raise EN.

The error amplifier is a folded cascode with cascode (Ahuja) compensation. Quasi-floating-gate (QFG) detectors,
coupled to the output through small capacitors, add tail current and gate drive only while the output moves, so
the amplifier idles at a few microamperes and still answers a full load step.

<!-- generated: run -->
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

The sequencer has four states. After reset it is in OFF, and EN passes a two-flop synchroniser before it acts.

| state | BIAS_EN | PRE | QFG_HOLD | RDY | length |
|---|---|---|---|---|---|
| OFF | 0 | 1 | 1 | 0 | until EN is high |
| BIAS | 1 | 1 | 1 | 0 | 8 cycles (0.8 us) |
| RUN | 1 | 0 | 1 | 0 | 30 cycles (3 us) |
| READY | 1 | 0 | 0 | 1 | until EN is low |

In BIAS the bias generator starts from its clamped state while the pass gate is still held at VIN. In RUN the loop
takes the pass gate and VOUT rises, while the detector gates are held at their bias levels so that the rise does
not disturb them. RDY rises 4.04 us after EN, with VOUT already within 2 % at every corner. When EN falls, PRE and
QFG_HOLD rise and RDY falls on the first clock edge, and BIAS_EN falls on the next. If EN rises again during that
shutdown, the shutdown completes first and a full wake follows.

Every flop runs on the output of one clock-gate cell, and CLK drives nothing else, so a sleeping macro costs only
that cell's clock pin. The macro's benches simulate the sequencer from the stock OpenROAD flow's routed netlist, on
the transistors of the kit's cells, with the fill and tap cells left out because they hold no devices.

### Load transients

Keep load edges at 1 us or slower. The detectors hold a dip of VOUT for about a microsecond, which is long enough to
slew the pass gate through a full step. Bursts that start 0.2 to 1 us after a release are covered by the load bench
and by the model's long record.

### Circuit

The bias generator is a constant-gm beta multiplier with a res_high_po resistor and 1 uA units. Its start-up
branch is switched by BIAS_EN in both its sense and inject paths, and with BIAS_EN low every bias line is clamped
off. The divider is 27 equal res_high_po units, 19 above FB and 8 below, so the ratio is set by matching rather than
by the sheet resistance. It draws 10 uA, which is the macro's minimum load and more than five times the pass
device's leakage at its hottest corner.

The pass device is a pfet_01v8 of 2000 um by 0.18 um. That length carries 28 mA at the slow corner with 0.25 V
across it, and leaks 30 times less at the fast corner than the minimum length would.

In the error amplifier, a PMOS pair at 0.4 V common mode folds into NMOS cascodes, and a low-voltage cascode mirror
makes the pass gate VG. The compensation capacitor (2.3 pF) runs from VOUT to the source of the VG-side cascode.
The fall detector's gate QF and the rise detector's gate QR are each coupled to VOUT by 0.37 pF and tied to their
bias nodes by replica-biased MOS pseudo-resistors, which pass about 50 nA in one direction and conduct freely in
the other. A fall of VOUT opens the PMOS fall detectors, which add tail current and pull the VG-side cascode's
source down through a 1:4 mirror. A rise opens the NMOS rise detector, which pushes current into the source of the
VG-side PMOS cascode through another 1:4 mirror. At rest both detectors carry one mirrored current, so their pull-down and pull-up
cancel. During a wake, two unity-gain hold buffers hold QF and QR at copies of their bias levels, and they are
switched off in READY.

## Electrical characteristics

Each figure below is taken from the run named above. The minimum and maximum are over the three corners (or over
the mismatch samples, where the row says so), and the typical value is at tt (the mean, for the mismatch samples).
The error amplifier is simulated from its extracted layout in every bench that contains it. The other analog blocks
are schematics with estimated wire loads, and the sequencer runs on the transistors of the kit's standard cells.

<!-- generated: characteristics -->
<!-- end: characteristics -->

The gain margin at 0.1 mA is a lower bound. The phase of the loop gain there never crosses -180 deg, so the figure
comes from the nearest approach of the loop gain to -1 above the crossover. The phase margin at 0.1 mA reads near
200 deg for the same reason, and the output-impedance and small-step rows of the sign-off configuration show
light-load stability instead.

## Plots

All plots are drawn by `scripts/plot_docs.py` from the same run, except the layout.

![load steps](load.png)

The load bench's four 0.1 to 20 mA steps at tt, with the detectors and with their capacitors on VSS.

![model](model.png)

The same steps on the transistors and on the model fitted in the same run, tt, with the model's detectors live and
disconnected.

![wake](wake.png)

A wake at 1 mA, tt and slow, with both detector gates.

![loop gain](loop.png)

Loop gain at 0.1 and 20 mA, broken between the pass device's drain and VOUT.

![PSRR](psrr.png)

![regulation](regulation.png)

VOUT at the nine operating points of the dc bench, at each corner.

![layout](ea_core.png)

The error amplifier's core as drawn by `layout/ea_core.py` (26157 um^2).

## Behavioural model

`model/ldo.va` is a Verilog-A model of the macro's analog part for OpenVAF, with the same pins as `ldo_analog`. It
carries records too long for transistors, such as milliseconds of wakes, sleeps and load bursts. Its parameters are
fitted at each corner from simulations of the blocks in the same CI run, and the model is then run against the
transistors on the load bench's sequence. The long record runs about 1 ms of ten wakes, each with a 20 mA step and
bursts 0.2, 0.5 and 1 us after a release, with the sequencer's RTL in Icarus through ngspice's d_cosim. The model
reads a lower undershoot than the transistors at every corner, because it does not follow the fast ring in the first
50 ns of a step. The fitted parameters of the run named above follow, as the model bench prints them (SI units).

<!-- generated: model -->
<!-- end: model -->

## Planted faults

Each fault is a patch that sign-off applies to a copy of the project. The row named must fail, or the sign-off
fails.

| fault | slip | caught by |
|---|---|---|
| `tests/faults/divider_unit_miswired.patch` | the last divider unit below FB wired from the wrong node | output error (dc bench) |
| `tests/faults/pullup_gate_on_pre.patch` | the VG pull-up switch driven by PRE instead of its complement | no-load error (noload bench) |
| `tests/faults/pair_half_on_fb.patch` | one VREF half of the input pair drawn on FB | LVS of the drawn core |
| `tests/faults/pass_width_slip.patch` | the pass device drawn 200 um wide instead of 2000 um | the model's long-record undershoot, through its fitted pass parameters (fails at slow) |
| `tests/faults/seq_shutdown_one_step.patch` | the sequencer drops BIAS_EN on the same edge as the other outputs, skipping the two-step shutdown | the sequencer's testbench (rtl bench) |

## What is not verified

- Only the error amplifier is drawn and extracted. The bias generator, divider, pull-up and pass device are
  schematics with estimated wire loads, and the macro has no top-level layout.
- Mismatch is run on the dc bench alone (30 samples at tt).
- Whether Magic's edge capacitance beside the MIM plates (about 90 fF on the compensation node) double-counts what
  the kit's MIM model already holds has not been checked.
- Noise is not simulated.
- The sequencer's gate netlist is not checked by LVS, because the stock flow's LVS step fails as installed.
- The PSRR stretch goal (25 dB at 100 kHz) is missed at every corner, and the undershoot stretch goal (150 mV) is
  missed at the fast corner.
