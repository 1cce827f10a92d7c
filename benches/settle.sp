settle: settling after a full load step and release
.include $ROOT/spice/ldo_analog.sp
.include $ROOT/benches/ldo_analog_noqfg.sp
.option num_threads=1 gmin=1e-15
VIN vin 0 {vdd}
VREFS vrefs 0 {vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1

* wire the circuit with its detectors
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XDUT vin 0 vout vref hi lo lo ldo_analog
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 PWL(0 100u 1u 100u 2u 20m 8u 20m 9u 100u)

* wire a copy with Cq on VSS
XRREF2 vrefs vref2 0 sky130_fd_pr__res_high_po W=1 L=56
XDUT2 vin 0 vout2 vref2 hi lo lo ldo_analog_noqfg
XCL2 vout2 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD2 vout2 0 PWL(0 100u 1u 100u 2u 20m 8u 20m 9u 100u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 15u
wrdata settle.dat v(vout) v(vout2)
.endc
.end
