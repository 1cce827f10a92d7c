line: VOUT at VIN 1.62 V against 1.8 V, 20 mA, from the operating point
.include $ROOT/spice/ldo_analog.sp
.option num_threads=1 gmin=1e-15
VIN vin 0 1.8

* --- reference through its source resistance
VREFS vrefs 0 {vref}
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1

* --- the circuit
XDUT vin 0 vout vref hi lo lo ldo_analog

* --- output capacitor and load
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 20m

* --- run and measure
.control
set num_threads=1
op
alter vin dc = 1.62
op
let v18 = op1.v(vout)
let v162 = op2.v(vout)
let d = abs(v162 - v18) * 1000
echo "vout_1v8_v = $&v18"
echo "vout_1v62_v = $&v162"
echo "dvout_mv = $&d"
.endc
.end
