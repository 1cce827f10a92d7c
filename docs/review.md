# Review table

Two reviews were held on the plan before any circuit existed. The first gave nine findings, R1 to R9, each mended
in the plan; the second gave five cases. Each row below names what shows the finding handled in this circuit, and
its result. Every figure is from the CI run recorded in the README (`.ci/run` on a clean clone, `signoff run` with
the error amplifier extracted from its layout), written tt / slow / fast, unless a row says otherwise; "tt run" is
`signoff sim signoff/ldo.toml BENCH --corner tt` on the schematic of the first circuit.

## First review (R1 to R9)

| finding | handled by | shown by | result |
|---|---|---|---|
| R1: QFG gates released while VOUT is still low | `qfg_hold` from the sequencer (high in reset, OFF, BIAS, RUN; low from READY); hold switches in `ldo_ea` hold the gates on HQP and HQN, the outputs of two unity-gain hold buffers that copy the bias nodes VQP and VQN during BIAS and RUN | wake bench at every corner: `hold_error_mv`, the distance of either gate from its settled bias when the hold ends (project row `qfg_hold`, at most 20 mV), and `hold_lift_mv`, the largest move of either held gate while VOUT rises (project row `qfg_hold_lift`, at most 20 mV: the plan's "< 20 mV"); `docs/wake.png` plots VOUT and both gates through a wake at tt and slow | hold error 1.8 / 1.2 / 4.9 mV; lift 12.7 / 11.5 / 17.1 mV, met at the fourth attempt (578 mV in the first circuit; design notes 14 and 27); wake 1.85 / 2.23 / 1.60 us |
| R2: pass device not shut at ff, 100 C, 1.98 V | pass L = 0.18 um, W = 2000 um; VG reaches within 60 mV of VIN; divider 10 uA | dc bench (no load and 0.1 mA) at every corner; passleak bench: the pass current with VG at the amplifier's top and VOUT at 1.35 V (project row `pass_leakage`, at most 2 uA, a fifth of the divider's current) | dc 4.2 / 4.1 / 4.9 mV; pass current at VG's top 0.29 uA at fast (VG 59 mV below VIN) |
| R3: detectors are a second, undivided loop | detectors idle at 0.2 uA; loop broken between the pass drain and VOUT | loop bench at every corner, with the detectors' plate on VSS printed beside (`pm_*_noqfg_deg`) | with the detectors 206.3 / 209.7 / 201.7 deg at 0.1 mA and 125.2 / 121.1 / 127.1 deg at 20 mA; without them 226.1 / 229.1 / 216.8 and 131.3 / 126.0 / 134.0 deg (the 0.1 mA figures mean little: see V1) |
| R4: detector idle currents add offset | rise detector biased from a copy of the fall detector's reference (one current mirrored), equal pull-down and pull-up mirrors | dc bench at every corner; `vout_mismatch`, 30 mismatch samples at tt | 4.2 / 4.1 / 4.9 mV; mismatch worst of 30 samples 22.2 mV (limit 40) |
| R5: the fall detector remembers VIN | dc and line from the operating point; replica-biased pseudo-resistors that return QF at ~50 nA, so it follows VIN ramps | line bench at slow, -40 and 100 C; linestep bench (VIN 1.62 to 1.98 V and back in 10 us with the detectors live, at 0.1 and 20 mA) | line 1.29 mV; linestep (10 us ramps and 1 us edges) 3.9 / 3.7 / 3.0 mV at 0.1 mA, 4.2 / 4.1 / 4.9 mV at 20 mA (project rows at most 40 mV) |
| R6: ideal load drags VOUT far below ground in power-down | macro benches load VOUT with an nfet_01v8 sink mirrored from a bench current | `vout_min_v` printed by func, wake, startup | lowest VOUT of all nine runs -2.3 mV (wake at fast) |
| R7: bias start-up fights the shutdown clamp | BIAS_EN opens the start-up's sense and inject paths and holds its sense node at "started" | shutdown row (from reset, and after a run); bias bench: start-up from the clamp, every corner (project row `bias_start`, at most 0.8 us, the BIAS phase) | shutdown 0.32 uA at tt (after a run; 0.076 uA from reset); bias start-up at slow, -40 C, 1.62 V: 0.48 us (the bias bench's tt and fast figures are in the README's table) |
| R8: shutdown judged on a netlist that is not the product | CLK drives only the ICG: `make seq` checks the synthesised netlist and its SPICE (`scripts/check_clock.py`), and the stock flow's script fails unless CLK's only load in the routed database is the ICG's CLK pin (`flow/check_netlist.tcl`); the macro benches run the flow's final netlist; pass width fixed, leakage stated | the clock checks in every build; shutdown row on the flow's final netlist | see the README's results for the CI run; 0.321 uA at tt on the flow's netlist in a single run while building it |
| R9: CI time had no arithmetic | DC and AC benches on `ldo_analog` with tied controls, no clock | the CI budget in the README, from the CI log | see the README's CI budget |

## Second review (cases 1 to 5)

| case | what was run | result | status |
|---|---|---|---|
| 1: VIN moved while the detectors are live | linestep bench, 0.1 and 20 mA, every corner, project rows `vin_step_light`, `vin_step_full` | first circuit: 79 mV, 10 us after the ramp (tt run); now, with 1 us edges added, 3.9 / 3.7 / 3.0 mV (0.1 mA) and 4.2 / 4.1 / 4.9 mV (20 mA) | fixed |
| 1, during the edge: a 1 us VIN rise | not in CI: linestep windows start 10 us after each edge | VOUT a few hundred mV high for microseconds, seen outside the recorded run | open; the README and datasheet say so |
| 2: a loaded wake stuck low after the detectors' release | wakeload and wakefull benches, wakes at 0 and 20 mA, every corner, rows `wake_no_load`, `wake_full_load` | settled error after READY 3.0 / 0.9 / 4.7 mV at 0 mA and 3.5 / 1.7 / 5.2 mV at 20 mA | fixed in the benches (the bench was missing; the circuit did not stick: the hold lasts to READY, 4 us after EN, past the slowest wake) |
| 3: shutdown current only from reset | shutdown bench measures from reset and again after a wake and EN falling, and prints the larger | first circuit: 0.82 uA after a run (fall detectors opened by VOUT's discharge through Cq; tt run); after parking the hold levels, 0.32 uA | fixed |
| 4: no-load stability never simulated | noload bench: only the divider's 10 uA, a 1 mA kick, peak error over the last 10 us; every corner; row `no_load` | 2.5 / 0.8 / 4.7 mV | fixed in the benches (the bench was missing; the circuit did not ring) |
| 5: bursts after a release judged only on the model | load bench repeats the step 0.2, 0.5 and 1 us after a release; the worst step is `undershoot_mv` | the rise detector wound VG up (232 mV with the detectors, 217 without, tt run); after shortening QR's hold and the loop's mends, 139.8 / 108.0 / 167.7 mV (155.6 / 109.4 / 202.0 without) | fixed on transistors; the model's part is not built yet (the rule is in the model's entry of `signoff/pending`) |

## First-circuit review (V1 to V6)

Figures tt / slow / fast with the error amplifier extracted from its layout, from the same CI run.

| finding | handled by | shown by | result |
|---|---|---|---|
| V1: light-load rebound with the detectors; the 0.1 mA margin means nothing | Cc 2.3 pF, Cq 0.37 pF | smallstep bench (rows `rebound_light`, `rebound_full`, at most 20%); zout bench (rows `zout_peak_light`, `zout_peak_full`, at most 6 dB over the bare 100 pF) | rebound at 0.1 mA 2.6 / 0.09 / 8.9%; peak 4.6 / 4.6 / 4.8 dB at 0.1 mA |
| V2: 7 dB of gain margin at 20 mA | folding sinks 9.6 uA | loop bench, `measure.py gm` (rows `gm_light`, `gm_full`, at least 10 dB) | 15.4 / 16.4 / 15.8 dB at 20 mA; 37.8 dB at 0.1 mA (a bound) |
| V3: ringing after a release | damped with V1 | settle bench (rows `settle_step`, `settle_release`, at most 3 us) | 0.32 / 0.34 / 0.22 us after the step and 0.94 / 1.04 / 0.71 us after the release |
| V4: VIN memory after a 1 us edge | the smaller Cq | linestep bench with 1 us edges (rows `vin_step_light`, `vin_step_full`) | 3.9 / 3.7 / 3.0 mV and 4.2 / 4.1 / 4.9 mV |
| V5: VG does not follow VIN | two attempts, neither kept | psrr bench (stretch row) | 15.8 / 13.9 / 17.8 dB at 100 kHz; stretch row missed |
| V6: hold buffers' stability unshown | nothing to mend | holdloop bench (rows `hold_p_pm`, `hold_n_pm`) | 91 / 104 / 91 deg and 88 / 98 / 89 deg |
| V7: files open with summaries and explain in paragraphs | every netlist, bench, RTL file, script and the Makefile opens with a title line; groups carry short labels and sizes a reason of a few words; the explanations moved to the datasheet and the design notes (notes 35 to 39) | reading the files (style is not checked in CI) | done |
| V8: a hand-written Verilog and Liberty parser | `scripts/netlist_json.tcl` has Yosys read a gate netlist with the kit's cells as black boxes and write JSON; `scripts/netlist_to_spice.py` (243 lines) writes each cell in the port order of the kit's .subckt lines, for the synthesised and the flow's final netlist alike | `make seq` and `make seq-final` in every build; pytest cases on a hand-written placed netlist (`tests/rtl/test_netlist_to_spice.py`); the wake bench at tt gave the same figures on the old and new netlists | done |

## Review of the landed macro (V9 to V15)

Figures at every corner are in the README's table, from the CI run it names.

| finding | handled by | shown by | status |
|---|---|---|---|
| V9: the loop bench combined its injections with the wrong sign | raw vectors of both injections, combined in `scripts/measure.py` with Ti = (1 - i)/i; principal-value margin; nearest approach to -1 printed at each load | pytest on analytic loops with a finite driver impedance (load below and above it, two poles) and on small ngspice decks in `tests/cases/` that write their vectors as the benches do; the hold-loop, output-impedance and PSRR formulas tested the same way | done |
| V10: 28 to 38 deg between 0.1 and 3 mA | Miller capacitor VG to VOUT beside Cc, PMOS cascodes W 16, detectors at 50 nA (design notes 53 to 57, 60 and 64, reviewed in `doc/design_review.rst`) | loop bench at six loads (rows `pm_light`, `pm_full`, `pm_min` at every corner, `pm_min_mismatch` over 10 samples at tt) | done; the detectors' boost stays weak (pending) |
| V11: the 20 mA loop on its limits | with V10 | rows `pm_full`, `gm_full` | done |
| V12: the detectors released on RDY's edge | release 7 cycles before RDY, long HQN tie switch (design note 58) | wake bench, row `ready_band` at every corner; the sequencer's testbench and the wake bench's `t_lead_us` | done |
| V13: CI at its 30 minutes | KLU on the macro benches and three model decks, every row's figure unchanged to the printed digits (design note 61); longest benches first | the CI budget in the README | done |
| V14: the model's fit written by hand | `benches/model.py` fits with `scipy.optimize.least_squares` within bounds, each finite bound with a reason that the bench prints when a fit ends on it; every fit prints its rms residual; the model's pass drain is a terminal, so that its loop is broken as the transistors' is (design notes 65 to 67 and 69) | project row `model_agreement_corners` (at most 20 %, every corner) beside the locked `model_agreement` (tt); pytest cases in `tests/test_model_fit.py` (a fit that ends at a bound names the bound and its reason, a parameter without bounds never does); the model bench prints `pm_model_100ua_deg` and `pm_model_20ma_deg` beside the loop bench's `pm_100ua_deg` and `pm_20ma_deg` | done: 3.9 / 4.5 / 17.5 %; the model's margin at 20 mA reads 8 to 10 deg above the transistors' (design note 67, printed, no row) |
| V15: the long record hung under a folder with capitals | relative co-simulator path; the bench stops at once when the co-simulator does not load (design note 62) | `.ci/run` from a clean clone under a folder with capitals (README) | done |

## Review of the mended loop (W1 to W5)

| finding | handled by | shown by | status |
|---|---|---|---|
| W1: the QFG detectors buy nothing; the datasheet asks for edges of 1 us or slower | `benches/fastload.sp`: 0.1 to 20 mA steps with 100 ns edges, two of them 0.2 and 0.5 us after a release, with and without the detectors; `measure.py benefit`; rows `undershoot_fast`, `overshoot_fast` (at most 250 mV) and `qfg_benefit_fast` (at least 25 %); the 1 us benefit (`qfg_benefit_pct`) printed by the load bench; the datasheet's load-transient table with the figure of merit C_L dV I_Q / dI^2 | pytest on a pair of waveforms with known dips (`tests/test_measure.py`); the fastload bench at every corner; seven attempts at a boost that reaches VG (design notes 70 to 77 and 82), then the fall booster of design note 83 (read by a reviewer, `doc/design_review.rst`) | in part (CI run of ec7a062): the worst 100 ns dip is 247.5 / 200.3 / 298.0 mV with the detectors against 500.7 / 236.3 / 487.4 mV without (tt / slow / fast), a benefit of 50.6 / 15.2 / 38.9 %; the benefit misses at slow, the peak after a release (384.8 / 262.0 / 426.0 mV) at every corner, and the booster has no rise side (`signoff/pending`) |
| W2: the bias generator started into half its real load (0.93 us in the macro against the 0.8 us row) | `benches/bias_load.sp` loads each line with every gate it feeds in BIAS and the amplifier's wiring, in the bias bench and the model's bias deck; the bias core's diodes built from parallel 1 uA units (design note 78) | row `bias_start` at every corner; the bias bench at the crossings (`docs/crossings.md`, ss, 1.62 V, 100 C among them) | done |
| W3: the datasheet's prose contradicted the run it cites | `docs/datasheet.md.in` with fields, filled by `scripts/datasheet.py` from the run folder, which stops on a missing file or figure | `tests/test_datasheet.py`: the datasheet regenerated from the run recorded in `tests/cases/datasheet` matches the committed one figure for figure, a changed figure or word in a copy is caught, and the generator's formulas are checked on known cases | done |
| W4: a newcomer's main job failed on a fresh machine (no set-up command; gdstk missing) | `requirements.txt` pins every Python package the project imports (numpy, scipy, matplotlib, gdstk, pytest); `.ci/run` installs from it; the README's set-up names it in both commands | `.ci/run` on a clean clone with an empty HOME; `make characterise` after the set-up in a new virtual environment with no packages (README) | done |
| W5: output noise 361 uVrms, a fifth from the bias generator; no noise figure | `benches/noise.sp` (`.noise`, default solver) at 20 and 1 mA with VREF through its source resistor; `measure.py noise` for the density and the band's rms, with and without that resistor; every device's integral, summed by block in the datasheet | pytest on spectra with known integrals and on a lone res_high_po against 4kTR (`tests/test_measure_noise.py`); the noise bench at every corner; stretch row `noise_full` (the plan's 150 uVrms) | in part (design note 81): the folding sinks at W 16.8 L 8 halve their transconductance, and the noise at 20 mA, tt, without the resistor fell from 328.5 to 299.6 uVrms (CI run of 25247ec; 292.3 uVrms with the fall booster in the CI run of ec7a062). VCN's path into VG is open: a twin of Cc on X1 closed it (230.4 uVrms) but made the wake with no load ring, so it was not kept (`signoff/pending`, W5) |

