* ldo_ea, extracted by Magic
.subckt ldo_ea VIN VSS VREF FB VG VOUT VOUTQ VBN VBP QFG_HOLD QFG_HOLDB PG GN GP HQP HQN VQP VQN
X297 x2 VOUT sky130_fd_pr__cap_mim_m3_1 l=34 w=34
Cw307 VOUT x2 1.0217e-13
.ends ldo_ea
