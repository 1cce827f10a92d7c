model: the load bench's steps on ldo_analog, detectors live
.include ${header}
.include ${netlist}
.include ${root}/spice/ldo_analog.sp
* KLU for run time; a .noise analysis added here would need the default solver
.option num_threads=1 gmin=1e-15 klu
VIN vin 0 ${vdd}
VREFS vrefs 0 ${vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XDUT vin 0 vout vref hi lo lo ldo_analog
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 ${load}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.vg)
tran 2n 36u
wrdata load_transistor.dat v(vout) v(xdut.vg)
.endc
.end
