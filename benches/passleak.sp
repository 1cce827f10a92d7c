passleak: the pass device's current with VG at the amplifier's top (design review R2)
.option num_threads=1 gmin=1e-15
VIN vin 0 {vdd}

* --- reference through its source resistance
VREFS vrefs 0 {vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
VFBS fbs 0 {vref + 0.1}
XRFB fbs fb 0 sky130_fd_pr__res_high_po W=1 L=80
XBIAS vin 0 hi vbn vbp ldo_bias
XEA vin 0 vref fb vg vout vout vbn vbp lo qhb pg gn gp hqp hqn vqp vqn ldo_ea
XPU vin 0 lo lo hi preb qhb vg pg gn gp hqp hqn vqp vqn ldo_pullup
XPASS vin vg vout ldo_pass
VOUTS vout 0 1.35

* --- run and measure
.control
set num_threads=1
op
let ileak = i(vouts) * 1e6
let vgt = v(vg)
let gap = (v(vin) - v(vg)) * 1000
echo "vg_top_v = $&vgt"
echo "vg_below_vin_mv = $&gap"
echo "i_pass_top_ua = $&ileak"
.endc
.end
