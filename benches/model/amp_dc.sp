model: error amplifier, output current against FB and against VG (DC)
.include ${header}
.include ${netlist}
* KLU for run time; a .noise analysis added here would need the default solver
* GMIN 1e-12 here: at 1e-15 every sweep point at slow fell back to gmin stepping, and the output currents
* agree within 3e-11 A either way
.option num_threads=1 gmin=1e-12 klu
VIN vin 0 ${vdd}
VREF vref 0 ${vref}
VFB fb 0 ${vref}
VOUT vout 0 ${vout}
VG vg 0 ${vg_hold}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
XBIAS vin 0 hi vbn vbp ldo_bias
XEA vin 0 vref fb vg vout vout vbn vbp lo holdb pg gn gp hqp hqn vqp vqn ldo_ea
XPU vin 0 lo lo hi preb holdb vg pg gn gp hqp hqn vqp vqn ldo_pullup
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vfb ${fb_start} ${fb_stop} 5m
wrdata amp_fb.dat i(vg)
alter vfb = ${fb_high}
dc vg ${vg_near_top} ${vdd} 20m
wrdata amp_vg_high.dat i(vg)
alter vfb = ${fb_low}
dc vg 0 0.6 20m
wrdata amp_vg_low.dat i(vg)
alter vfb = ${fb_zero}
dc vg 0.4 ${vg_near_top} 50m
wrdata amp_vg_zero.dat i(vg)
.endc
.end
