model: the model's return ratio at 0.1 and 20 mA, loop broken between the pass drain and VOUT as on the transistors
.include ${header}
.option num_threads=1
.model ldo_fit ldo ${parameters}
.model ldo_fit_noqfg ldo ${parameters} qfg=0
VIN vin 0 ${vdd}
VREFS vrefs 0 ${vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
* with the detectors
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
NDUT vin 0 vout vref hi lo lo pd ldo_fit
VPRB pd vout dc 0 ac 0
IPRB 0 pd dc 0 ac 0
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 100u
* the same with Cq on VSS
XRREF2 vrefs vref2 0 sky130_fd_pr__res_high_po W=1 L=56
NDUT2 vin 0 vout2 vref2 hi lo lo pd2 ldo_fit_noqfg
VPRB2 pd2 vout2 dc 0 ac 0
IPRB2 0 pd2 dc 0 ac 0
XCL2 vout2 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD2 vout2 0 100u
.control
pre_osdi ${osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
* inject at each load, voltage then current; one file a load, combined into T by scripts/measure.py's middlebrook
foreach load 100u 20m
  alter iload dc = $$load
  alter iload2 dc = $$load
  alter vprb acmag = 1
  alter vprb2 acmag = 1
  alter iprb acmag = 0
  alter iprb2 acmag = 0
  ac dec 20 10 1g
  set vplot = $$curplot
  alter vprb acmag = 0
  alter vprb2 acmag = 0
  alter iprb acmag = 1
  alter iprb2 acmag = 1
  ac dec 20 10 1g
  let vpd = {$$vplot}.v(pd)
  let vvout = {$$vplot}.v(vout)
  let ivprb = i(vprb)
  let vpd2 = {$$vplot}.v(pd2)
  let vvout2 = {$$vplot}.v(vout2)
  let ivprb2 = i(vprb2)
  wrdata loop_model_{$$load}.dat vpd vvout ivprb vpd2 vvout2 ivprb2
end
.endc
.end
