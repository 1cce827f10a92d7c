* ldo_ea: error amplifier of the hasty-rail LDO.
* Folded cascode, PMOS input pair (common mode 0.4 V), NMOS folding sinks, low-voltage cascode PMOS mirror load,
* single-ended output VG that drives the pass device's gate.  FB drives the pair's side that folds into the mirror's
* diode, so a rise of FB raises VG and shuts the PMOS pass device: negative feedback.
* Ahuja compensation: Cc from VOUT to X2, the low-impedance source of the NMOS cascode of the VG branch.  A fall of
* VOUT pulls X2 down, the cascode draws more from VG, VG falls, the pass device opens: the Miller loop is negative.
* Quasi-floating-gate (QFG) dynamic biasing: QF and QR are gates coupled to VOUT by Cq and held at their bias nodes
* by replica-biased MOS pseudo-resistors (about 0.5 MOhm, slew-limited to ~50 nA).  A fall of VOUT opens the PMOS
* detectors: more tail current (MFT) and more pull-down at X2 (MFD mirrored by MND/MNPD).  A rise of VOUT opens the
* NMOS detector MRD: more pull-up at Y2 (mirrored by MPD/MPPU).  The rise detector's bias VQN is made by MQN from a
* copy (MFREF2) of the fall detector's reference, so the two idle currents are one current mirrored, and their
* pull-down and pull-up at VG cancel by construction, to mismatch.
* While QFG_HOLD is high the switches MHF/MHR hold QF and QR on HQP and HQN, copies of VQP and VQN made by two
* unity-gain buffers that run only during the hold: VOUT's 1.35 V rise at wake-up pushes Cq * dVOUT/dt into
* the held gates, which a 1 uA diode node such as VQP cannot take without moving hundreds of mV.
* Currents (tt, 27 C, 1 uA units from ldo_bias): tail 7, folds 2 x 9.5, local bias branches 5, detector references
* 2, detectors 0.2 x 3 and their mirrors 0.8 x 2: about 36 uA (a sum; the iq bench measures the macro).  The hold
* buffers add 60 uA during BIAS and RUN only (about 4 us a wake).
* gm/ID figures are those of the operating point at tt, 27 C, 1.8 V, 0.1 mA (sizes chosen from the scripts/gmid.py
* tables, then read back from the simulated operating point).  Replicas are written with m = mult = N, so each
* carries N units of current and one mismatch draw of N units' area.
* Ports: VOUTQ is the detectors' coupling plate, tied to VOUT in the macro (a bench may tie it to VSS to run the
* same circuit with its detectors disconnected); PG, GN, GP are brought out so that ldo_pullup can hold them in
* power-down, and the hold levels HQP, HQN and bias nodes VQP, VQN so that it can park them off (at VIN and VSS)
* while the bias is off; else VOUT's fall after a shutdown, coupled through Cq, would open the fall detectors from
* VIN, and the bias nodes would float.
.subckt ldo_ea VIN VSS VREF FB VG VOUT VOUTQ VBN VBP QFG_HOLD QFG_HOLDB PG GN GP HQP HQN VQP VQN

* --- local bias lines from the 1 uA units
* wide PMOS line for the tail: a unit sink pulls 1 uA from an 8 um diode, so the tail runs in moderate inversion
* (gm/ID 15) and keeps 0.2 V of headroom at ss, -40 C, 1.62 V
XMB4 VBPW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPW VBPW VBPW VIN VIN sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide NMOS line for the folding sinks: a unit source pushes 1 uA into a 4 um, L = 4 diode (gm/ID 17)
XMB5 VBNW VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNW VBNW VBNW VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gates: 1 uA into long, narrow diodes, so each cascode gate sits one saturation voltage beyond its
* cascode's source (gm/ID 4 in these diodes)
XMB1 VCN VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP VCP VCP VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* --- input stage
* tail: 8 x the VBPW diode, 7.1 uA; L = 2 for output resistance (common-mode and supply rejection)
XMT TAIL VBPW VIN VIN sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* input pair: pfet_01v8, L = 0.5 (lower threshold than longer devices, so the tail keeps headroom at ss, -40 C,
* 1.62 V); bulk on TAIL (own well) to drop the body effect.  Each side two halves (ABBA common centroid in layout),
* W*L = 30 um^2 a side: 1.5 mV of pair offset (1 sigma) at FB.  3.7 uA a side, gm/ID 17
XMIN1A X1 FB TAIL TAIL sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMIN1B X1 FB TAIL TAIL sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMIN2A X2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMIN2B X2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* folding sinks: 9 x the VBNW diode, 9.6 uA each, so the cascodes carry about 6 uA and the X2 pole (gm of
* XMNC2 over X2's capacitance) sits well above the loop's crossover at 20 mA; 144 um^2 for matching
XMS1 X1 VBNW VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMS2 X2 VBNW VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
* NMOS cascodes: 5.8 uA (6.7 uA on the VG side, with the pull-down's 0.9 uA), L = 0.5 for gain, gm/ID 18, so X1,
* X2 sit near 0.25 V and VG can reach 0.35 V
XMNC1 PG VCN X1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC2 VG VCN X2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS mirror load, low-voltage cascode: 5.8 uA, 32 um^2 for matching (gm/ID 11.6); PG is the diode's gate node
XMP1 Y1 PG VIN VIN sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 Y2 PG VIN VIN sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS cascodes: 5.8 to 6.7 uA, L = 0.5, gm/ID 11
XMPC1 PG VCP Y1 VIN sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 VG VCP Y2 VIN sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- Ahuja compensation: top plate on X2, bottom plate (the larger parasitic) on VOUT; 34 x 34 um, about 2.3 pF,
* for light-load damping; the drawn X2 keeps 14 dB of gain margin at 20 mA with it (loop bench, extracted)
XCC X2 VOUT sky130_fd_pr__cap_mim_m3_1 W=34 L=34

* --- QFG detectors
* fall detector reference: 1 uA from a unit sink into five lvt diodes, each the detector's size, so the detectors
* idle at 0.2 uA (0.23 uA at the operating point; gm/ID 15.5)
XMB3 VQP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFREF VQP VQP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
* copy of that reference that sets the rise detector's bias: the same 1 uA, mirrored, into five NMOS diodes
* (gm/ID 23)
XMFREF2 VQN VQP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
XMQN VQN VQN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5
* coupling capacitors, top plate on the quasi-floating gate: 7 x 26 um, about 0.37 pF against roughly 0.3 pF on the
* node (gates, switch, wire; by hand), so about half of a VOUT step reaches the gate.  Kept small because VOUT's
* rise through a wake pushes Cq * dVOUT/dt into the held gates: 1.2 pF lifted them 41 mV (wake bench, tt)
XCQF QF VOUTQ sky130_fd_pr__cap_mim_m3_1 W=7 L=26
XCQR QR VOUTQ sky130_fd_pr__cap_mim_m3_1 W=7 L=26
* pseudo-resistors, biased at the edge of conduction by replicas.  MRF (PMOS) has its gate where the replica MRFD,
* whose source is also on VQP, carries ~50 nA.  When QF falls below VQP (VOUT dips, or VIN rises), VQP is MRF's
* source and MRF passes at most ~50 nA: QF slews back at roughly 70 mV/us on its ~0.7 pF (by hand), so a load
* step's dip is held for about a microsecond while a VIN ramp of 36 mV/us is followed (an off MOS here would keep
* a VIN step for milliseconds).  When QF rises above VQP, QF is the source and MRF returns it quickly.  MRR (NMOS) mirrors this
* for QR on VQN: a rise of QR is held, a fall returns quickly.  Each replica is fed from a long stack (L = 16) on
* the unit line.
XMB6A VRF VBN N6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB6B N6 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRFD VRF VRF VQP VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRF QF VRF VQP VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB7A VRR VBP N7 VIN sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB7B N7 VBP VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRRD VRR VRR VQN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRR QR VRR VQN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
* MRRD's ~50 nA flows into VQN; the same stack on VBN takes it out again, so MQN carries MFREF2's copy alone and
* the rise detector idles at the fall detector's current.  (MRFD's 50 nA out of VQP is simply added to MFREF's
* share, which MFD and MFREF2 both copy.)
XMB8A VQN VBN N8 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB8B N8 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold buffers, on only while QFG_HOLD is high (BIAS and RUN; their tails are off in READY and, with the bias
* lines clamped, in power-down).  Each is a five-transistor amplifier in unity gain, whose closed-loop output
* resistance is about 1/gm of its pair: with 20 uA of tail (40 uA on the QN side) and the pair near weak
* inversion (gm 0.2 mS or more) the current that Cq pushes in while VOUT rises (about 0.7 uA) moves the hold
* level a few mV (by hand; the wake bench prints what the gates do).  Pairs W*L = 40 um^2 (QP side; 80 um^2 lvt
* on the QN side), about 0.5 and 1.2 mV of offset (1 sigma), at L = 1 to keep drain-induced offset small.
* Single stage: the held gate (Cq and the gate, ~0.7 pF) is the dominant pole; the holdloop bench gives the
* buffers' phase margins.
* Each tail is switched at its gate, not its drain: a drain switch would let the tail's drain fall to the rail at
* the release and kick the shared unit line through the tail's Cgd (a 50 mV dip of VOUT at READY, tt).  The gate
* switches (minimum size) tie the tail's gate to the unit line during the hold, and to the rail otherwise.  Both
* line switches are NMOS: VBP sits only 0.37 V above ground at ss, -40 C, 1.62 V, which a PMOS switch cannot pass
* (a pfet_01v8 there left the QN buffer's tail at 13 nA in an operating point, and the rise detector's gate 67 mV
* high in the wake bench: a 5.5 us wake).
* HQP follows VQP (about VIN - 0.5 V): NMOS pair, tail from the unit line VBN, PMOS mirror load.  The loads are lvt
* devices at about the current density of the reference MFREF, so the diode side sits near VQP like the output
* side and the pair sees equal drain voltages (pfet_01v8 loads left 0.25 V between them: 20 mV of offset).
XMHPG VBNH QFG_HOLD VBN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHPO VBNH QFG_HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHPT HPS VBNH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
XMHPA HPD VQP HPS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMHPB HQP HQP HPS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMHPLA HPD HPD HPV VIN sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMHPLB HQP HPD HPV VIN sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* header, on during the hold (a few mV at 20 uA by hand, common to both loads): off in READY, it stops the lvt
* loads' leakage (at ff, 100 C it moved VQP 20 mV between the hold and READY, wake bench)
XMHPH HPV QFG_HOLDB VIN VIN sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* HQN follows VQN (about 0.5 V): PMOS pair, lvt with its bulk on its source node (a pfet_01v8 pair at L = 1 put
* its source at 1.55 V in an operating point at tt: no headroom at ss, -40 C, 1.62 V), tail from the unit line
* VBP, NMOS mirror load, lvt so that its diode sits near the output's 0.5 V at every corner (nfet_01v8 loads left
* 0.15 V between the two drains at ff, 100 C: 9 mV of offset).  Tail 40 uA: this side also takes the rise
* detector's pseudo-resistor current (QR held above VQN returns into VQN), and the PMOS pair's gm/ID is lower.
XMHNG VBPH QFG_HOLD VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHNO VBPH QFG_HOLD VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHNT HNS VBPH VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40
XMHNA HND VQN HNS HNS sky130_fd_pr__pfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMHNB HQN HQN HNS HNS sky130_fd_pr__pfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMHNLA HND HND HNV VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMHNLB HQN HND HNV VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* footer, the same for the lvt NMOS loads
XMHNF HNV QFG_HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* outside the hold (READY) each hold level is tied to its bias node, so the off hold switches see no voltage: a
* floating HQP rose to 1.94 V at ff, 100 C, and the lvt switch's leakage lifted QF 80 mV above VQP (VOUT 38 mV
* low).  Switches, minimum size; they carry only the off buffers' leakage.
XMHPK HQP QFG_HOLD VQP VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHNK HQN QFG_HOLDB VQN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold switches (QFG_HOLD high): each passes Cq * dVOUT/dt, so its on-resistance counts in the lift. QF
* sits 0.5 to 0.7 V below VIN (0.94 V at ss, -40 C, 1.62 V), where a pfet_01v8 switch is nearly off (93 mV across
* a W = 4 switch for 2 uA at ss, in an operating point): an lvt transmission gate (about 5 kOhm at ss in that
* operating point); its two halves' charges at the release partly cancel.  QR sits near 0.55 V, where an NMOS
* switch has 1 V of drive.
XMHF QF QFG_HOLDB HQP VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHFN QF QFG_HOLD HQP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHR QR QFG_HOLD HQN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fall detector (pull-down path) and tail booster: one reference unit each, 0.2 uA at rest
XMFD GN QF VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFT TAIL QF VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pull-down mirror 1:4 into X2 (the cascode carries it to VG without loading VG's high impedance): 0.8 uA at rest,
* tens of uA when VOUT dips 100 mV or more
XMND GN GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPD X2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* rise detector: one MQN unit, 0.2 uA at rest, the same current as MFD by construction
XMRD GP QR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up mirror 1:4 into Y2 (source of the VG-side PMOS cascode), 0.8 uA at rest, the same as the pull-down
XMPD GP GP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPPU Y2 GP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
.ends ldo_ea
