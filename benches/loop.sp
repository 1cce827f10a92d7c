loop: broken-loop gain from 0.1 to 20 mA, loop broken between the pass drain and VOUT
.option num_threads=1 gmin=1e-15
VIN vin 0 {vdd}
VREFS vrefs 0 {vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
* --- with the detectors
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XBIAS vin 0 hi vbn vbp ldo_bias
XEA vin 0 vref fb vg vout vout vbn vbp lo qhb pg gn gp hqp hqn vqp vqn ldo_ea
XPU vin 0 lo lo hi preb qhb vg pg gn gp hqp hqn vqp vqn ldo_pullup
XPASS vin vg pd ldo_pass
VPRB pd vout dc 0 ac 0
IPRB 0 pd dc 0 ac 0
XDIV vout fb 0 ldo_div
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 100u
* --- the same with Cq on VSS
XRREF2 vrefs vref2 0 sky130_fd_pr__res_high_po W=1 L=56
XBIAS2 vin 0 hi vbn2 vbp2 ldo_bias
XEA2 vin 0 vref2 fb2 vg2 vout2 0 vbn2 vbp2 lo qhb2 pg2 gn2 gp2 hqp2 hqn2 vqp2 vqn2 ldo_ea
XPU2 vin 0 lo lo hi preb2 qhb2 vg2 pg2 gn2 gp2 hqp2 hqn2 vqp2 vqn2 ldo_pullup
XPASS2 vin vg2 pd2 ldo_pass
VPRB2 pd2 vout2 dc 0 ac 0
IPRB2 0 pd2 dc 0 ac 0
XDIV2 vout2 fb2 0 ldo_div
XCL2 vout2 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD2 vout2 0 100u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inject at each load, voltage then current
* The voltages are copied from the voltage-injection plot into the current-injection plot, to write one file a
* load. scripts/measure.py combines the six vectors into T.
foreach load 100u 300u 1m 3m 10m 20m
  alter iload dc = $load
  alter iload2 dc = $load

  alter vprb acmag = 1
  alter vprb2 acmag = 1
  alter iprb acmag = 0
  alter iprb2 acmag = 0
  ac dec 20 10 1g
  set vplot = $curplot

  alter vprb acmag = 0
  alter vprb2 acmag = 0
  alter iprb acmag = 1
  alter iprb2 acmag = 1
  ac dec 20 10 1g

  let vpd = {$vplot}.v(pd)
  let vvout = {$vplot}.v(vout)
  let ivprb = i(vprb)
  let vpd2 = {$vplot}.v(pd2)
  let vvout2 = {$vplot}.v(vout2)
  let ivprb2 = i(vprb2)
  wrdata loop_{$load}.dat vpd vvout ivprb vpd2 vvout2 ivprb2
end
.endc
.end
