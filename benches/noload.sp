noload: regulation at no load after a small load kick (light-load stability)
.include $ROOT/spice/ldo_analog.sp
.option num_threads=1 gmin=1e-15 method=gear
VIN vin 0 {vdd}

* --- reference through its source resistance
VREFS vrefs 0 {vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56

* --- the circuit
XDUT vin 0 vout vref hi lo lo ldo_analog

* --- output capacitor and load
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 PWL(0 0 2u 0 2.1u 1m 3u 1m 3.1u 0)

* --- run and measure
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 30u
wrdata noload.dat v(vout)
.endc
.end
