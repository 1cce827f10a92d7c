loop: broken-loop phase margin at 0.1 mA and 20 mA, loop broken between the pass drain and VOUT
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
* 0.1 mA: plots ac1 (voltage injection) and ac2 (current injection)
alter iload dc = 100u
alter iload2 dc = 100u
alter vprb acmag = 1
alter vprb2 acmag = 1
ac dec 20 10 1g
alter vprb acmag = 0
alter vprb2 acmag = 0
alter iprb acmag = 1
alter iprb2 acmag = 1
ac dec 20 10 1g
* 20 mA: plots ac3 and ac4
alter iload dc = 20m
alter iload2 dc = 20m
alter vprb acmag = 1
alter vprb2 acmag = 1
alter iprb acmag = 0
alter iprb2 acmag = 0
ac dec 20 10 1g
alter vprb acmag = 0
alter vprb2 acmag = 0
alter iprb acmag = 1
alter iprb2 acmag = 1
ac dec 20 10 1g
* combine the two injections (Middlebrook): T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot ac4
let tvl = -ac1.v(pd)/ac1.v(vout)
let til = -(1-ac2.i(vprb))/ac2.i(vprb)
let tl = (tvl*til-1)/(tvl+til+2)
let tvlq = -ac1.v(pd2)/ac1.v(vout2)
let tilq = -(1-ac2.i(vprb2))/ac2.i(vprb2)
let tlq = (tvlq*tilq-1)/(tvlq+tilq+2)
let tvf = -ac3.v(pd)/ac3.v(vout)
let tif = -(1-ac4.i(vprb))/ac4.i(vprb)
let tf = (tvf*tif-1)/(tvf+tif+2)
let tvfq = -ac3.v(pd2)/ac3.v(vout2)
let tifq = -(1-ac4.i(vprb2))/ac4.i(vprb2)
let tfq = (tvfq*tifq-1)/(tvfq+tifq+2)
wrdata loop_light.dat tl tlq
wrdata loop_full.dat tf tfq
.endc
.end
