* ldo_ea, extracted by Magic
.subckt ldo_ea VIN VSS VREF FB VG VOUT VOUTQ VBN VBP QFG_HOLD QFG_HOLDB PG GN GP HQP HQN VQP VQN
X32 x1 vbnw VSS VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=0.882 ps=4.62 w=4.2 l=8
X38 VSS vbnw x1 VSS sky130_fd_pr__nfet_01v8 ad=1.764 pd=9.24 as=0.882 ps=4.62 w=4.2 l=8
X45 VSS vbnw x2 VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=0.882 ps=4.62 w=4.2 l=8
X48 x2 vbnw VSS VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=0.882 ps=4.62 w=4.2 l=8
X63 x1 vbnw VSS VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=1.764 ps=9.24 w=4.2 l=8
X88 vcn VBP VIN VIN sky130_fd_pr__pfet_01v8 ad=0.84 pd=4.84 as=0.42 ps=2.42 w=2 l=2
X111 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1764 pd=1.68 as=0.1764 ps=1.68 w=0.42 l=8
X259 x2 vbnw VSS VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=0.882 ps=4.62 w=4.2 l=8
X293 VSS vbnw x1 VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=0.882 ps=4.62 w=4.2 l=8
.ends ldo_ea
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends sky130_fd_sc_hd__conb_1
.subckt ldo_bias VIN VSS BIAS_EN VBN VBP
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XM3 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
.ends ldo_bias
.subckt ldo_pullup VIN VSS PRE QFG_HOLD BIAS_EN PREB QFG_HOLDB VG PG GN GP HQP HQN VQP VQN
.ends ldo_pullup
.subckt ldo_pass VIN VG VOUT
.ends ldo_pass
.subckt ldo_div VOUT FB VSS
.ends ldo_div
