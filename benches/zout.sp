zout: closed-loop output impedance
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
ILOAD vout 0 100u
IZ 0 vout dc 0 ac 1

* wire a copy with Cq on VSS
XRREF2 vrefs vref2 0 sky130_fd_pr__res_high_po W=1 L=56
XDUT2 vin 0 vout2 vref2 hi lo lo ldo_analog_noqfg
XCL2 vout2 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD2 vout2 0 100u
IZ2 0 vout2 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep at 0.1 mA
ac dec 20 100 1g
wrdata zout_light.dat v(vout) v(vout2)

* sweep at 20 mA
alter iload dc = 20m
alter iload2 dc = 20m
ac dec 20 100 1g
wrdata zout_full.dat v(vout) v(vout2)
.endc
.end
