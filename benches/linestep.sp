linestep: VIN edges and ramps with the detectors live, at 0.1 mA and 20 mA
.include $ROOT/spice/ldo_analog.sp
.option num_threads=1 gmin=1e-15 method=gear
* step VIN: 1 us edges up and down, then 10 us ramps
VIN vin 0 PWL(0 1.62 2u 1.62 3u 1.98 18u 1.98 19u 1.62 34u 1.62 44u 1.98 59u 1.98 69u 1.62)
VREFS vrefs 0 {vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XRREF2 vrefs vref2 0 sky130_fd_pr__res_high_po W=1 L=56
XLIGHT vin 0 vlight vref hi lo lo ldo_analog
XFULL vin 0 vfull vref2 hi lo lo ldo_analog
XCL1 vlight 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
XCL2 vfull 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILIGHT vlight 0 100u
IFULL vfull 0 20m
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 84u
wrdata linestep.dat v(vlight) v(vfull)
.endc
.end
