model: the load bench's steps on the model, with and without the detectors
.include ${header}
.option num_threads=1
.model ldo_fit ldo ${parameters}
.model ldo_fit_noqfg ldo ${parameters} qfg=0
VIN vin 0 ${vdd}
VREFS vrefs 0 ${vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
NDUT vin 0 vout vref hi lo lo vout ldo_fit
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 ${load}
XRREF2 vrefs vref2 0 sky130_fd_pr__res_high_po W=1 L=56
NDUT2 vin 0 vout2 vref2 hi lo lo vout2 ldo_fit_noqfg
XCL2 vout2 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD2 vout2 0 ${load}
.control
pre_osdi ${osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vout2) ndut#vg ndut2#vg
tran 2n 36u
wrdata load_model.dat v(vout) v(vout2) ndut#vg
.endc
.end
