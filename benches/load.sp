load: undershoot for 0.1 to 20 mA load steps with 1 us edges, with and without the QFG detectors
.include $ROOT/spice/ldo_analog.sp
.include $ROOT/benches/ldo_analog_noqfg.sp
.option num_threads=1 gmin=1e-15
VIN vin 0 {vdd}

XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
VREFS vrefs 0 {vref}

* --- the circuit
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XDUT vin 0 vout vref hi lo lo ldo_analog
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 PWL(0 100u 5u 100u 6u 20m 12u 20m 13u 100u 13.2u 100u 14.2u 20m 18u 20m 19u 100u 19.5u 100u
+ 20.5u 20m 24u 20m 25u 100u 26u 100u 27u 20m 30u 20m 31u 100u)

* --- the same with Cq on VSS (detectors disconnected from VOUT)
XRREF2 vrefs vref2 0 sky130_fd_pr__res_high_po W=1 L=56
XDUT2 vin 0 vout2 vref2 hi lo lo ldo_analog_noqfg
XCL2 vout2 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD2 vout2 0 PWL(0 100u 5u 100u 6u 20m 12u 20m 13u 100u 13.2u 100u 14.2u 20m 18u 20m 19u 100u 19.5u 100u
+ 20.5u 20m 24u 20m 25u 100u 26u 100u 27u 20m 30u 20m 31u 100u)

* --- run and measure
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 36u
wrdata load.dat v(vout) v(vout2) v(xdut.vg) v(xdut2.vg)
.endc
.end
