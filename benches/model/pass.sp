model: pass device drain current against VG, and the divider (DC)
.include ${header}
.include ${netlist}
.option num_threads=1 gmin=1e-15
VIN vin 0 ${vdd}
VG vg 0 0
VO1 vo1 0 ${vout}
VO2 vo2 0 ${vout_low}
VO3 vo3 0 ${vout_over}
XP1 vin vg vo1 ldo_pass
XP2 vin vg vo2 ldo_pass
XP3 vin vg vo3 ldo_pass
VOD vod 0 ${vout}
XDIV vod fbd 0 ldo_div
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg 0 ${vdd} 5m
wrdata pass_dc.dat i(vo1) i(vo2) i(vo3) i(vod) v(fbd)
.endc
.end
