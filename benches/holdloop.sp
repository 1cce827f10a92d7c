holdloop: loop gain of the detector hold buffers
.option num_threads=1 gmin=1e-15
VIN vin 0 {vdd}
VREFS vrefs 0 {vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1

* wire the leaves as in ldo_analog, held in RUN (BIAS_EN and QFG_HOLD high, PRE low)
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XBIAS vin 0 hi vbn vbp ldo_bias
XEA vin 0 vref fb vg vout vout vbn vbp hi qhb pg gn gp hqp hqn vqp vqn ldo_ea
XPU vin 0 lo hi hi preb qhb vg pg gn gp hqp hqn vqp vqn ldo_pullup
XPASS vin vg vout ldo_pass
XDIV vout fb 0 ldo_div
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 1m

* inject into each buffer's input, one run each
* The pseudo-resistor lifts T below 1 MHz, far below crossover, so only the phase margin is read.
IQP 0 vqp dc 0 ac 0
IQN 0 vqn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter iqp acmag = 1
ac dec 20 10 1g
alter iqp acmag = 0
alter iqn acmag = 1
ac dec 20 10 1g

* keep each follower's input and output, from its own run
let vhqp = ac1.v(hqp)
let vvqp = ac1.v(vqp)
let vhqn = v(hqn)
let vvqn = v(vqn)
wrdata holdloop.dat vhqp vvqp vhqn vvqn
.endc
.end
