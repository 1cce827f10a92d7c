model: pass device gate capacitance at five gate voltages, and the amplifier's capacitors (AC)
.include ${header}
.include ${netlist}
.option num_threads=1 gmin=1e-15
VIN vin 0 ${vdd}
${pass_copies}
VCQ cq 0 0 ac 1
XCQ cq 0 sky130_fd_pr__cap_mim_m3_1 ${cq_size}
VCC cc 0 0 ac 1
XCC cc 0 sky130_fd_pr__cap_mim_m3_1 ${cc_size}
VCM cm 0 0 ac 1
XCM cm 0 sky130_fd_pr__cap_mim_m3_1 ${cm_size}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 100k 300k
wrdata pass_ac.dat ${pass_vectors} i(vcq) i(vcc) i(vcm)
.endc
.end
