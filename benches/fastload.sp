fastload: 0.1 to 20 mA load steps with 100 ns edges, some soon after a release, with and without the QFG detectors
.include $ROOT/spice/ldo_analog.sp
.include $ROOT/benches/ldo_analog_noqfg.sp
.option num_threads=1 gmin=1e-15
VIN vin 0 {vdd}

XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
VREFS vrefs 0 {vref}

* --- steps: at 5 us; 0.2 us after the release at 12 us; 0.5 us after the release at 18 us; at 27 us, settled
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XDUT vin 0 vout vref hi lo lo ldo_analog
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 PWL(0 100u 5u 100u 5.1u 20m 12u 20m 12.1u 100u 12.3u 100u 12.4u 20m 18u 20m 18.1u 100u
+ 18.6u 100u 18.7u 20m 24u 20m 24.1u 100u 27u 100u 27.1u 20m 30u 20m 30.1u 100u)

* --- the same with Cq on VSS (detectors disconnected from VOUT)
XRREF2 vrefs vref2 0 sky130_fd_pr__res_high_po W=1 L=56
XDUT2 vin 0 vout2 vref2 hi lo lo ldo_analog_noqfg
XCL2 vout2 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD2 vout2 0 PWL(0 100u 5u 100u 5.1u 20m 12u 20m 12.1u 100u 12.3u 100u 12.4u 20m 18u 20m 18.1u 100u
+ 18.6u 100u 18.7u 20m 24u 20m 24.1u 100u 27u 100u 27.1u 20m 30u 20m 30.1u 100u)

* --- run and measure
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 36u
wrdata fastload.dat v(vout) v(vout2) v(xdut.vg) v(xdut2.vg)
.endc
.end
