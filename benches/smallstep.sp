smallstep: small load steps at light and full load
.include $ROOT/spice/ldo_analog.sp
.include $ROOT/benches/ldo_analog_noqfg.sp
.option num_threads=1 gmin=1e-15
VIN vin 0 {vdd}
VREFS vrefs 0 {vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1

* wire two copies with their detectors, 20 uA steps at 0.1 and 20 mA
XRREF1 vrefs vref1 0 sky130_fd_pr__res_high_po W=1 L=56
XLIGHT vin 0 vlight vref1 hi lo lo ldo_analog
XCL1 vlight 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILIGHT vlight 0 PWL(0 100u 1u 100u 1.05u 120u)
XRREF2 vrefs vref2 0 sky130_fd_pr__res_high_po W=1 L=56
XFULL vin 0 vfull vref2 hi lo lo ldo_analog
XCL2 vfull 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
IFULL vfull 0 PWL(0 20m 1u 20m 1.05u 20.02m)

* wire the same with Cq on VSS
XRREF3 vrefs vref3 0 sky130_fd_pr__res_high_po W=1 L=56
XDUT3 vin 0 vlightq vref3 hi lo lo ldo_analog_noqfg
XCL3 vlightq 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILIGHTQ vlightq 0 PWL(0 100u 1u 100u 1.05u 120u)
XRREF4 vrefs vref4 0 sky130_fd_pr__res_high_po W=1 L=56
XDUT4 vin 0 vfullq vref4 hi lo lo ldo_analog_noqfg
XCL4 vfullq 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
IFULLQ vfullq 0 PWL(0 20m 1u 20m 1.05u 20.02m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 5u
wrdata smallstep.dat v(vlight) v(vfull) v(vlightq) v(vfullq)
.endc
.end
