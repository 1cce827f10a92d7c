* bias_load: the bias lines' load in the macro during BIAS

* QFG_HOLD is high in BIAS, so both hold tails hang on the lines. VBN feeds 27 gates in ldo_ea: MB2, MB3 and MB4
* (one unit each), the stacks MB6 and MB8 (four gates of W 0.42 L 8) and, through XMHPG, the HQP tail's 20 units.
* VBP feeds 44: MB1 and MB5, the stack MB7 (two gates) and, through XMHNG, the HQN tail's 40 units. No other
* block has a gate on either line.
.subckt line_load VIN VBN VBP DN DP HOLD
XMB2  DN VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
XMB6A DN VBN N6 0 sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2
XMB6B N6 VBN 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2
XMHPG VBNH HOLD VBN 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHPO VBNH 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHPT DN VBNH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
XMB1  DP VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMB7A DP VBP N7 VIN sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB7B N7 VBP VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHNG VBPH HOLD VBP 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHNO VBPH HOLD VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHNT DP VBPH VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40
* Take the amplifier's extracted wiring on these nets to ground. Part of it couples to nodes that move during the
* start, so the bench reads within 10% of the macro's own start, on either side.
CWN   VBN 0 75f
CWNH  VBNH 0 95f
CWP   VBP 0 75f
CWPH  VBPH 0 135f
.ends line_load
