model: bias start-up on BIAS_EN and the VG pull-up (transient)
.include ${header}
.include ${netlist}
.option num_threads=1 gmin=1e-15
VIN vin 0 ${vdd}
VINL vinl 0 ${vdd}
VEN enp 0 PWL(0 0 1u 0 1.01u ${vdd})
REN enp en 1k
XB vin 0 en vbn vbp ldo_bias
.include ${root}/benches/bias_load.sp
* the lines' load in the macro during BIAS, and the measured unit
XLD vinl vbn vbp vdn vdp vinl line_load
XUN dun vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
VDN vdn 0 ${vhalf}
VDP vdp 0 ${vhalf}
VUN vdn dun 0
* pull-up with PRE high, VG held 0.1 V under VIN
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
VGP vgp 0 ${vg_pull}
XPU vin 0 hi hi lo preb holdb vgp pg gn gp hqp hqn vqp vqn ldo_pullup
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 6u 0 5n
wrdata bias.dat i(vun) i(vgp)
.endc
.end
