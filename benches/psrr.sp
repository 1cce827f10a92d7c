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

* --- run and measure
.control
set num_threads=1
ac dec 20 1k 100meg
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdb(vout)
meas ac m_g1k find vdb(vout) at=1k
meas ac m_g10k find vdb(vout) at=10k
meas ac m_g100k find vdb(vout) at=100k
meas ac m_g1m find vdb(vout) at=1meg
meas ac m_gmax max vdb(vout) from=1k to=100meg
let p1k = -m_g1k
let p10k = -m_g10k
let p100k = -m_g100k
let p1m = -m_g1m
let pworst = -m_gmax
echo "psrr_1k_db = $&p1k"
echo "psrr_10k_db = $&p10k"
echo "psrr_100k_db = $&p100k"
echo "psrr_1m_db = $&p1m"
echo "psrr_worst_db = $&pworst"
.endc
.end
