* ldo_ea, extracted by Magic
.subckt ldo_ea VIN VSS VREF FB VG VOUT VOUTQ VBN VBP QFG_HOLD QFG_HOLDB PG GN GP HQP HQN VQP VQN
X23 x1 vbnw VSS VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=0.882 ps=4.62 w=4.2 l=8
X29 VSS vbnw x1 VSS sky130_fd_pr__nfet_01v8 ad=1.764 pd=9.24 as=0.882 ps=4.62 w=4.2 l=8
X34 VSS vbnw x2 VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=0.882 ps=4.62 w=4.2 l=8
X37 x2 vbnw VSS VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=0.882 ps=4.62 w=4.2 l=8
X50 x1 vbnw VSS VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=1.764 ps=9.24 w=4.2 l=8
X70 VG vcn x2 VSS sky130_fd_pr__nfet_01v8 ad=1.68 pd=8.84 as=1.68 ps=8.84 w=4 l=0.5
X77 PG vcn x1 VSS sky130_fd_pr__nfet_01v8 ad=1.68 pd=8.84 as=1.68 ps=8.84 w=4 l=0.5
X120 y2 PG VIN VIN sky130_fd_pr__pfet_01v8 ad=0.84 pd=4.42 as=0.84 ps=4.42 w=4 l=2
X218 x2 vbnw VSS VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=0.882 ps=4.62 w=4.2 l=8
X236 VSS vbnw x2 VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=0.882 ps=4.62 w=4.2 l=8
X245 VSS vbnw x1 VSS sky130_fd_pr__nfet_01v8 ad=0.882 pd=4.62 as=0.882 ps=4.62 w=4.2 l=8
.ends ldo_ea
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends sky130_fd_sc_hd__conb_1
.subckt ldo_bias VIN VSS BIAS_EN VBN VBP
.ends ldo_bias
.subckt ldo_pullup VIN VSS PRE QFG_HOLD BIAS_EN PREB QFG_HOLDB VG PG GN GP HQP HQN VQP VQN
.ends ldo_pullup
.subckt ldo_pass VIN VG VOUT
.ends ldo_pass
.subckt ldo_div VOUT FB VSS
.ends ldo_div
