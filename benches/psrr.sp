psrr: rejection of VIN ripple at VOUT, 20 mA
.include $ROOT/spice/ldo_analog.sp
.option num_threads=1 gmin=1e-15
VIN vin 0 dc {vdd} ac 1

* --- reference through its source resistance
VREFS vrefs 0 {vref}
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1

* --- the circuit
XDUT vin 0 vout vref hi lo lo ldo_analog

* --- output capacitor and load
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 20m

* --- run
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
wrdata psrr.dat v(vout) v(vin)
.endc
.end
