* ldo_ea: error amplifier with QFG detectors
.subckt ldo_ea VIN VSS VREF FB VG VOUT VOUTQ VBN VBP QFG_HOLD QFG_HOLDB PG GN GP HQP HQN VQP VQN

* --- local bias lines
* tail line: 1 uA into an 8 um diode, moderate inversion, 0.2 V headroom at ss -40 C 1.62 V
XMB4 VBPW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPW VBPW VBPW VIN VIN sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* folding-sink line: 1 uA into 2/8, at the sinks' length
XMB5 VBNW VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNW VBNW VBNW VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode gates: long narrow diodes, one VDSAT above the cascode sources
XMB1 VCN VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP VCP VCP VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* --- input stage
* tail: 8 x the line, 7.1 uA; L = 2 for common-mode and supply rejection
XMT TAIL VBPW VIN VIN sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* pair: L = 0.5 for headroom, bulk on TAIL; ABBA halves, 30 um^2 a side, 3.6 uA a side
XMIN1A X1 FB TAIL TAIL sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMIN1B X1 FB TAIL TAIL sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMIN2A X2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMIN2B X2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* folding sinks: 9.6 uA, 134 um^2 for matching. L = 8 halves their gm, whose thermal noise led the
* amplifier's. W 16.8, not 18, because the W 2 diode's threshold sits higher (narrow width)
XMS1 X1 VBNW VSS VSS sky130_fd_pr__nfet_01v8 W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
XMS2 X2 VBNW VSS VSS sky130_fd_pr__nfet_01v8 W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
* NMOS cascodes: about 6 uA, L = 0.5 for gain. Wider ones feed VOUT's discharge through Cc from VIN after EN falls
XMNC1 PG VCN X1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC2 VG VCN X2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load: 32 um^2 for matching, gm/ID 11.6
XMP1 Y1 PG VIN VIN sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 Y2 PG VIN VIN sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS cascodes: W = 16 so they stay saturated with VG at its top (ff 100 C, no load)
XMPC1 PG VCP Y1 VIN sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPC2 VG VCP Y2 VIN sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- compensation
* Ahuja: 2.3 pF, bottom plate on VOUT; sets the load-step response
XCC X2 VOUT sky130_fd_pr__cap_mim_m3_1 W=34 L=34
* Miller: 0.8 pF across the pass device, for the 1 to 20 mA loop where Cc's path saturates at the cascode's gm
XCM VG VOUT sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* --- detector bias
* fall reference: 1 uA into 20 detector-sized lvt diodes, so each detector idles at 50 nA and its
* small-signal gain stays a few percent of the loop's. W = 1 units keep VQP's gate area small, so the
* reference settles within BIAS
XMB3 VQP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFREF VQP VQP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
* rise reference: a copy of the fall reference, so both detectors idle at one current
XMFREF2 VQN VQP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
XMQN VQN VQN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20

* --- coupling capacitors
* 0.37 pF: most of a VOUT step reaches the small gates; larger lifts the held gates at wake
XCQF QF VOUTQ sky130_fd_pr__cap_mim_m3_1 W=7 L=26
XCQR QR VOUTQ sky130_fd_pr__cap_mim_m3_1 W=7 L=26

* --- pseudo-resistors
* Each passes about 50 nA one way and conducts freely the other, so a load dip is held for about 1 us while a
* VIN ramp is still followed. The replicas set that current from long stacks on the unit lines.
XMB6A VRF VBN N6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB6B N6 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRFD VRF VRF VQP VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRF QF VRF VQP VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB7A VRR VBP N7 VIN sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB7B N7 VBP VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRRD VRR VRR VQN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRR QR VRR VQN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
* return the MRRD replica current out of VQN, so MQN carries only the copy
XMB8A VQN VBN N8 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB8B N8 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- HQP hold buffer (on while QFG_HOLD is high)
* Switch the tail at its gate, not its drain. A drain switch kicks the unit line at release (50 mV dip at READY).
* Both gate switches are NMOS because VBP sits 0.37 V above ground at ss -40 C 1.62 V.
XMHPG VBNH QFG_HOLD VBN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHPO VBNH QFG_HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* tail 20 uA: low output resistance against Cq's charge at wake
XMHPT HPS VBNH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
* pair: 40 um^2, 0.5 mV offset (1 sigma), L = 1 against drain-induced offset
XMHPA HPD VQP HPS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMHPB HQP HQP HPS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* lvt loads at the reference's density, so both drains sit near VQP
XMHPLA HPD HPD HPV VIN sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMHPLB HQP HPD HPV VIN sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* header: stops the lvt loads' leakage in READY
XMHPH HPV QFG_HOLDB VIN VIN sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- HQN hold buffer
XMHNG VBPH QFG_HOLD VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHNO VBPH QFG_HOLD VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* tail 40 uA: also takes the rise pseudo-resistor's current
XMHNT HNS VBPH VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40
* pair: lvt, bulk on source, for headroom at ss -40 C 1.62 V; 80 um^2
XMHNA HND VQN HNS HNS sky130_fd_pr__pfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMHNB HQN HQN HNS HNS sky130_fd_pr__pfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* lvt loads: the diode sits near the output's 0.5 V at every corner
XMHNLA HND HND HNV VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMHNLB HQN HND HNV VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* footer: stops the lvt loads' leakage in READY
XMHNF HNV QFG_HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- hold switches
* Tie each hold level to its bias node outside the hold. A floating HQP leaks into QF through the lvt switch
* (VOUT 38 mV low at ff 100 C).
XMHPK HQP QFG_HOLD VQP VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Make XMHNK long, so the charge that the HQN buffer's shutdown leaves on HQN reaches VQN slowly and the
* release kicks VG less.
XMHNK HQN QFG_HOLDB VQN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* QF sits 0.5 to 0.7 V below VIN, so its switch is an lvt transmission gate
XMHF QF QFG_HOLDB HQP VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHFN QF QFG_HOLD HQP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* QR sits near 0.55 V: one NMOS
XMHR QR QFG_HOLD HQN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- fall detector and tail booster
* one reference unit each, 50 nA at rest; small gates, so Cq couples most of a dip
XMFD GN QF VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFT TAIL QF VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down 1:2 into X2, so the cascode carries it to VG
XMND GN GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPD X2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* --- rise detector
* one MQN unit, 50 nA at rest
XMRD GP QR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up 1:2 into Y2, equal to the pull-down at rest
XMPD GP GP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPPU Y2 GP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* --- fall booster
* Dead band: at rest the detector carries less than its sink, the clamp holds NB and the mirror idles at tens of
* nA. A dip that turns the detector past its sink lets NB float up within the edge, and the mirror then takes
* about 0.1 mA from VG.
* detector 54 to 62 % of its two-unit sink at rest; narrower ones left too wide a dead band at slow
XMFB NB QF VIN VIN sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFS NB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* clamp
XMFK VIN NG NB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* rest level: 1 uA through 8 clamp units and 36 diode units holds NB 0.25 to 0.28 V under the diode's threshold
XMFRP NG VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFRK NG NG NR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
XMFRM NR NR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=36 mult=36
* mirror 1:24, all at L 0.25 so that its idle current follows the replica and NB's capacitance stays small
XMFM NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFX VG NB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends ldo_ea
