# hasty-rail

A capacitor-less 1.35 V, 20 mA low-dropout regulator, a hard macro on SKY130 (sky130A, 1.8 V devices), for the
duty-cycled receive and clock-recovery domains of an optical-link transceiver. VIN 1.62 to 1.98 V, -40 to 100 C,
load 0 to 20 mA on the domain's 100 pF of on-chip decoupling. It sleeps under 0.5 uA with its 10 MHz clock running
and wakes into regulation within 5 us. Its error amplifier is a folded cascode with cascode (Ahuja) compensation
and a Miller capacitor across the pass device; quasi-floating-gate (QFG) detectors coupled to the output add tail
and pull-down current only during a load transient, so the quiescent current stays low.

Every block is on transistors. The error amplifier (with its QFG detectors, hold buffers and capacitors) is drawn
by a gdstk script, passes DRC and LVS, and every bench simulates its extracted netlist; the other analog blocks are
schematics with estimated wire loads, and the wake sequencer is synthesised onto the kit's standard cells and
simulated on their transistors.

## Block diagram

```
            VIN ─┬──────────────────┬──────────────────────┬───────────┐
                 │                  │                      │        ┌──┴──┐
  EN ──┐   ┌─────┴─────┐   ┌────────┴────────────┐   VG    │        │pass │ pfet_01v8, 2000/0.18 um
  CLK ─┼──►│ ldo_seq   │   │ ldo_ea              ├─────────┼───────►│     │
  RST_N┘   │ ICG-gated ├──►│ folded cascode, PMOS│◄──┐ ┌───┴─────┐  └──┬──┘
  RDY ◄────┤ sequencer │   │ pair; Ahuja Cc from │   │ │ldo_     │     ├──────► VOUT (100 pF of the domain)
           │ kit cells │   │ VOUT; QFG detectors │   │ │pullup   │     │
           └─┬──┬──┬───┘   │ Cq from VOUT        │   │ │         │   ┌─┴──────┐
     BIAS_EN │  │  │QFG_HOLD└──▲───────▲────▲───┘   │ └─────────┘   │ldo_div │ 27 res_high_po units,
           ┌─┴──┴┐ │PRE       │  VREF │    │ FB    │               │ 19 : 8 │ 10 uA
           │ldo_ │ └──────────┼───────┼────┼───────┘               │        │
           │bias ├────────────┘ (0.4 V through its source  └────────┤        │
           └─────┘  VBN, VBP     impedance)                         └───┬────┘
                                                                  VSS ──┘
```

| file | what |
|---|---|
| `spice/ldo_bias.sp` | constant-gm bias, res_high_po, start-up gated by BIAS_EN, lines clamped off in power-down |
| `spice/ldo_ea.sp` | folded-cascode error amplifier, Ahuja Cc and Miller Cm, QFG fall and rise detectors, their hold buffers and hold switches |
| `layout/ea_core.py` | the error amplifier's layout (gdstk, `make layout`); `layout/plot_layout.py` draws `docs/ea_core.png` |
| `spice/ldo_pass.sp` | the pass device |
| `spice/ldo_div.sp` | the feedback divider |
| `spice/ldo_pullup.sp` | VG pull-up and node parking in power-down; PRE, QFG_HOLD and BIAS_EN complements |
| `rtl/ldo_seq.sv` | the wake sequencer (OFF, BIAS, RUN, READY), one kit clock gate; `make seq` synthesises it and checks its clock (`scripts/check_clock.py`) |
| `tests/rtl/` | the sequencer's self-checking Icarus testbench against a reference model and its reset test, on the RTL and the gate netlist (`tests/rtl/run.sh`, the `rtl` bench) |
| `flow/` | the sequencer through the stock OpenROAD flow (sky130hd, slow and fast corners, `make flow`), its clock and output check, and the `flow` bench's timing and route figures |
| `scripts/netlist_json.tcl`, `scripts/netlist_to_spice.py` | a gate netlist read by Yosys with the kit cells as black boxes, written as JSON, and turned into SPICE in the kit's port order; `make seq-final` writes `build/ldo_seq.sp` from the flow's final netlist |
| `model/ldo.va`, `benches/model.py` | the Verilog-A model (OpenVAF, `make model`) and its command bench: parameters fitted from block simulations, model against transistors, the long record |
| `docs/datasheet.md`, `scripts/datasheet.py` | the datasheet, and the generator of its tables from a run folder (`make datasheet`) |
| `spice/ldo_analog.sp`, `spice/ldo.sp` | the five analog leaves wired; the macro (analog and sequencer) |
| `benches/*.sp` | plain ngspice decks, one a figure family |
| `benches/ldo_analog_noqfg.sp` | the bench-side copy of `ldo_analog` with the detectors' plate on VSS, for the figures printed without the detectors |
| `benches/zout.sp` | closed-loop output impedance at 0.1 and 20 mA, with and without the detectors: peaking over the bare output capacitor (V1) |
| `benches/smallstep.sp` | 20 uA load steps at 0.1 and 20 mA, 50 ns edges, with and without the detectors: rebound in percent of the dip (V1) |
| `benches/settle.sp` | one 0.1 to 20 mA step and release (1 us edges): settling within 5 mV and release overshoot, with and without the detectors (V3) |
| `benches/holdloop.sp` | loop gain of the two detector hold buffers in RUN at 1 mA, by current injection at their inputs: phase margins (V6) |
| `benches/loop.sp` | the loop broken between the pass drain and VOUT at 0.1, 0.3, 1, 3, 10 and 20 mA, with and without the detectors: the raw vectors of a voltage and a current injection |
| `scripts/measure.py` | undershoot, wake time, regulation error, settling time, overshoot, rebound, VOUT's band after RDY; the loop gain from the two injections (or a follower's gain), its phase and gain margins, nearest approach to -1 and high-frequency peak; impedance peaking and PSRR from the benches' raw vectors |
| `scripts/gmid.py` | gm/ID tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt from ngspice sweeps (tt, ss, ff) |
| `docs/design-notes.md` | each design failure met, with its cause and fix |
| `docs/review.md` | the design review's findings and the second review's cases, each with what shows it handled |
| `doc/design_review.rst` | the second review's cases that held for the plan, and how each was mended |
| `signoff/pending` | the one list of what is open: rows not met and parts not built yet, with reasons (CI prints it) |
| `scripts/plot_docs.py`, `scripts/results_table.py` | the generators of the plots in `docs/` and of the table below, from a run folder |
| `scripts/characterise.py` | `make characterise`: every bench at one corner, side by side, with one table of the rows signoff wrote |
| `scripts/crossings.py`, `crossings/crossings.toml` | `make crossings`: the blocks' shortest benches at the crossings of the ranges, recorded in `docs/crossings.md` |

## Layout

The error amplifier is drawn by `layout/ea_core.py` (gdstk, `make layout`), which places the devices of its table
in eight rows of fingers. Each row has its own tap stripe, and the PMOS rows their own n-well. Every source, drain
and gate is taken by a metal2 wire to a metal3 track in the channel beside its row, and nets that reach several
channels are joined by metal4 columns on the right. The hold buffers' switching nets are kept apart from the
high-impedance tracks. The input pair sits in its own n-well on TAIL inside a tap ring, as ABBA halves (XMIN1A,
XMIN2A, XMIN2B, XMIN1B) with a dummy finger at each end. The folding sinks, the mirror loads and the hold buffers'
pairs and loads are interdigitated, and the QN buffer's lvt pair has its own ringed n-well on HNS. Cc and the two
Cq stand in a column on the left, Cc facing the channel that carries X2,
with the Miller capacitor Cm above them. `signoff/ldo_ea.toml` judges the drawn
core (KLayout's and Magic's DRC, LVS, extraction of capacitance) and its locked phase-margin row with the
extracted amplifier in the loop; in `signoff/ldo.toml` every bench simulates that extracted netlist. The layout is
shown in `docs/ea_core.png` (`make layout-png`, with KLayout's Python module).

## Results

Every row of the specification (locked) and every row the project added, with its figure at each corner, from the CI
run of commit a324efb (`.ci/run` on a clean clone under `/tmp/tmp.QF3USc4M3W`, a folder whose name has capitals,
beside a copy of shared/, empty HOME, 2026-12-25). `signoff run` ended SIGNOFF PASS on `signoff/ldo.toml` (44 of 44
rows, 4 of 4 planted faults caught) and SIGNOFF PASS on `signoff/ldo_ea.toml`. The commits after it change only
this README, the datasheet's generated tables and text, the plots redrawn from that run, `docs/crossings.md`, the
pending list's comments and the design notes, except bc6be71, which makes the detector mirrors' `mult` match their
`m` in the schematic and mends two comments. A last `.ci/run` on bc6be71 (same procedure, under
`/tmp/tmp.bsJOpD5gb1`) ended SIGNOFF PASS on both configurations with every row's figure identical to this table's
and took 1002 s (16.7 min). In every bench that contains the error amplifier it is the netlist
extracted from its layout. The other analog blocks are schematics with estimated wire loads, and the sequencer runs
on the kit cells' transistors from the stock flow's routed netlist ("from" says which, read from each run's netlist;
signoff's own tables say "on the schematic" for every run that has a schematic block in it, the extracted
amplifier's runs included). Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C), fast (ff, 1.98 V, 100 C); `line`
runs at slow, -40 and 100 C; `vout_mismatch` is the worst of 30 mismatch samples at tt, and `pm_min_mismatch` the
lowest of 10. For a row that must stay under its limit the worst sample is shown, for one that must stay above it
the lowest. The table is generated by `scripts/results_table.py` from that run folder.

| row | of | limit | tt | slow | fast | from | status |
|---|---|---|---|---|---|---|---|
| function_tt | specification | max 40 mV | 0.5778 | - | - | schematic, ldo_ea extracted | met |
| function | specification | max 40 mV | 0.5778 | 0.7461 | 1.524 | schematic, ldo_ea extracted | met |
| vout_accuracy | specification | max 40 mV | 0.6107 | 0.6351 | 4.951 | schematic, ldo_ea extracted | met |
| vout_mismatch | specification | max 40 mV | 21.45 (30 samples) | - | - | schematic, ldo_ea extracted | met |
| line | specification | max 30 mV | - | 0.1494 (2 samples) | - | schematic, ldo_ea extracted | met |
| iq | specification | max 45 uA | 37.15 | - | - | schematic, ldo_ea extracted | met |
| shutdown | specification | max 0.5 uA | 0.3899 | - | - | schematic, ldo_ea extracted | met |
| pm_light | specification | min 45 deg | 58.42 | 59.88 | 55.28 | schematic, ldo_ea extracted | met |
| pm_full | specification | min 45 deg | 96.76 | 106.8 | 96.79 | schematic, ldo_ea extracted | met |
| startup | specification | min 1.31 max 1.39 V | 1.35 | 1.35 | 1.349 | schematic, ldo_ea extracted | met |
| undershoot | specification | max 250 mV | 140.5 | 110.9 | 196.3 | schematic, ldo_ea extracted | met |
| undershoot_stretch | specification | max 150 mV | 140.5 | 110.9 | 196.3 | schematic, ldo_ea extracted | stretch, unmet |
| wake | specification | max 5 us | 2.143 | 2.696 | 1.77 | schematic, ldo_ea extracted | met |
| psrr_stretch | specification | min 25 dB | 24.68 | 21.97 | 26.87 | schematic, ldo_ea extracted | stretch, unmet |
| model_agreement | specification | max 20 % | 3.758 | - | - | model, fitted from blocks with ldo_ea extracted | met |
| burst_undershoot | specification | max 250 mV | 135.4 | 113.4 | 161.8 | model, fitted from blocks with ldo_ea extracted | met |
| seq_bench | specification | max 0 count | 0 | - | - | Icarus, RTL and gate netlist | met |
| seq_reset | specification | max 0 count | 0 | - | - | Icarus, RTL and gate netlist | met |
| flow_route | specification | max 0 count | 0 | - | - | routed netlist of the stock flow | met |
| setup_slow | specification | min 0 ns | 18.98 | - | - | routed netlist of the stock flow | met |
| hold_slow | specification | min 0 ns | 0.895 | - | - | routed netlist of the stock flow | met |
| setup_fast | specification | min 0 ns | 19.73 | - | - | routed netlist of the stock flow | met |
| hold_fast | specification | min 0 ns | 0.2374 | - | - | routed netlist of the stock flow | met |
| pm_min | project | min 45 deg | 57.81 | 56.56 | 55.28 | schematic, ldo_ea extracted | met |
| pm_min_mismatch | project | min 45 deg | 56.31 (10 samples) | - | - | schematic, ldo_ea extracted | met |
| vin_step_light | project | max 40 mV | 0.3869 | 0.4347 | 0.3633 | schematic, ldo_ea extracted | met |
| vin_step_full | project | max 40 mV | 0.6113 | 0.6351 | 1.464 | schematic, ldo_ea extracted | met |
| wake_no_load | project | max 40 mV | 0.2941 | 0.3211 | 4.956 | schematic, ldo_ea extracted | met |
| wake_full_load | project | max 40 mV | 0.4809 | 0.3601 | 1.48 | schematic, ldo_ea extracted | met |
| no_load | project | max 40 mV | 0.1046 | 0.09648 | 4.951 | schematic, ldo_ea extracted | met |
| qfg_hold | project | max 20 mV | 2.31 | 1.591 | 5.079 | schematic, ldo_ea extracted | met |
| qfg_hold_lift | project | max 20 mV | 7.056 | 6.729 | 11.62 | schematic, ldo_ea extracted | met |
| seq_timing | project | min 3.9 max 4.2 us | 4.026 | 4.026 | 4.026 | schematic, ldo_ea extracted | met |
| ready_band | project | max 27 mV | 0.4793 | 0.4276 | 0.5546 | schematic, ldo_ea extracted | met |
| pass_leakage | project | max 2 uA | 7.478e-05 | 0 | 0.1997 | schematic, ldo_ea extracted | met |
| bias_start | project | max 0.8 us | 0.4609 | 0.4814 | 0.4253 | schematic | met |
| gm_light | project | min 10 dB | 15.24 | 14.85 | 14.93 | schematic, ldo_ea extracted | met |
| gm_full | project | min 10 dB | 24.74 | 24.92 | 25.02 | schematic, ldo_ea extracted | met |
| zout_peak_light | project | max 6 dB | 1.535 | 1.626 | 1.566 | schematic, ldo_ea extracted | met |
| zout_peak_full | project | max 6 dB | 0 | 0 | 0 | schematic, ldo_ea extracted | met |
| rebound_light | project | max 20 % | 0.007614 | 0.01958 | 0.002111 | schematic, ldo_ea extracted | met |
| rebound_full | project | max 20 % | 0.006677 | 0.01879 | 0.001938 | schematic, ldo_ea extracted | met |
| settle_step | project | max 3 us | 0.3144 | 0.4351 | 0.2055 | schematic, ldo_ea extracted | met |
| settle_release | project | max 3 us | 0.3253 | 0.6942 | 0.4679 | schematic, ldo_ea extracted | met |
| hold_p_pm | project | min 45 deg | 88.09 | 101.2 | 87.29 | schematic, ldo_ea extracted | met |
| hold_n_pm | project | min 45 deg | 87.94 | 98.02 | 88.29 | schematic, ldo_ea extracted | met |

The drawn core alone (`signoff/ldo_ea.toml`, same run): KLayout's and Magic's DRC clean, LVS matched, 27735 um^2,
and the locked row `pm_full_extracted` met at tt, slow and fast; its planted fault (one input-pair half on FB in the
layout's table) is caught by LVS.

Planted faults, each a patch in `tests/faults/` that signoff applies to a copy (all caught in the same run): the
divider's last unit wired from the wrong node (`vout_accuracy` fails, 140 mV at fast), the VG pull-up switch driven
by PRE instead of its complement (`no_load` fails, 3879 mV at slow), the pass device 200 um wide instead of 2000 um
(the model's `burst_undershoot` fails, 361 mV at slow, through the parameters fitted from the faulty circuit), the
sequencer dropping BIAS_EN with the other outputs and skipping the two-step shutdown (`seq_bench` fails, 678
mismatches), and the input-pair half on FB in the layout's table (LVS fails).

Not met: the two stretch rows (undershoot 196.3 mV at fast against 150; PSRR 24.7 dB at tt and 22.0 dB at slow
against 25, met at fast) are printed as such and gate nothing. The detectors' boost is weak: the load bench's worst
step dips 140.5 / 110.9 / 196.3 mV with them and 138.7 / 109.9 / 193.1 mV without them (tt / slow / fast), so they
no longer lower the undershoot. The attempts are in the design notes and the item is in `signoff/pending`.
`pass_leakage` prints the current the bench's VOUT source takes, so its slow figure is numerical zero. The gain
margins are lower bounds: the phase of the loop gain never reaches -180 deg below 1 GHz, and each figure is the
smaller of the bound from the nearest approach to -1 and the attenuation at 1 GHz. The model agrees with the
transistors within 3.8 % at tt (the row's corner), 2.1 % at slow and 17.6 % at fast.

Plots (generated by `scripts/plot_docs.py` from the same run, `make plots`): `docs/wake.png`, VOUT and both
detector gates through a wake at tt and slow (R1); `docs/load.png`, VOUT through the load steps and bursts with and
without the detectors (tt); `docs/model.png`, the same steps on the transistors and on the fitted model;
`docs/loop.png`, the broken-loop gain at 0.1 and 20 mA (tt); `docs/psrr.png` and `docs/regulation.png`;
`docs/ea_core.png`, the drawn error amplifier. The datasheet (`docs/datasheet.md`) gives every figure of that run
with its source. The crossings of the specification's ranges, run once outside CI, are in `docs/crossings.md`.

## Commands

    make layout          # the error amplifier's GDS, build/layout/ldo_ea.gds
    make flow            # the sequencer through the stock OpenROAD flow, into build/flow (about 80 s)
    make seq-final       # the macro's sequencer netlist, build/ldo_seq.sp, from the flow's final netlist
    make plots datasheet RUN=build/signoff/ldo LABEL="..."   # the plots and the datasheet's tables from a run
    make characterise    # builds what its benches need (sequencer, flow netlist, layout, model) and runs every bench at tt
    make crossings       # the blocks' shortest benches at the crossings of the ranges, into docs/crossings.md
    make test            # the test command: builds everything, runs pytest, then signoff run on signoff/*.toml

`make characterise` takes its benches from `signoff/ldo.toml` and runs them side by side, one ngspice thread each
and `JOBS` at a time (every core by default, `make characterise JOBS=4`). It prints a line as each bench starts
and ends, then one table of every row with its figure and status as signoff wrote them in the run folders
(`build/signoff/ldo.sim.BENCH/spec/table.md`), and the figures each bench printed. The table is also kept in
`build/characterise/summary.md`, with each bench's log beside it. A missed row shows as missed. The exit status
is non-zero only when a bench could not run (a simulator error, a crash or a missing figure).

`make crossings` runs once outside CI. Its corners live in `crossings/crossings.toml`, which includes
`signoff/ldo.toml` and lies outside `signoff/`, so `make test` never picks it up. A bench that the configuration
does not have is reported as not run and fails the exit status.

`signoff` is a tool this project needs (installed on the machine, not in this repository): it runs the benches at
the locked corners and mismatch samples and holds each figure to the specification. Its last line decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the list in `signoff/pending`, which CI
prints; `SIGNOFF FAIL` fails CI.

CI (`.ci/run`) installs what it uses (make from Debian, numpy, pytest and gdstk from PyPI), checks that the machine's EDA tools (ngspice, Yosys, Icarus, OpenVAF, OpenROAD and its stock flow, KLayout, Magic, signoff) are there, and runs `make test`.

CI budget (design review R9 and V13), from that run's log and run folders: `.ci/run` took 1067 s (17.8 min) on 8
cores, of which `make test` 1064 s: the spec check of `signoff/ldo.toml` 723 s, its planted faults 225 s, and
`signoff/ldo_ea.toml` (DRC, LVS, extraction, three loop runs) under a minute; the stock flow and pytest take the rest.
The macro benches and three of the model bench's decks solve with KLU, which gave every row's figure unchanged to
the printed digits and cut their time by 24 to 33% (design notes, "CI time and the co-simulator"). The spec check
makes 100 runs (ngspice decks and command benches, one thread each, 8 at a time, the longest benches first); timed
from their run folders they add up to about 103 run-minutes. The longest are startup (3 x 7.5 to 8.1 min) and func
(3 x 5.8 to 6.4 min). On a machine with 2 cores the spec check would take about 52 minutes, the faults about 15
and the rest about 3, so about 70 minutes, under CI's 120 (an estimate from the run-minutes, not a run). Earlier
CI runs of the same kind took 23.5 to 29.7 minutes before KLU, and 20.0 minutes on the commit before design note 64,
whose run failed the shutdown row.
