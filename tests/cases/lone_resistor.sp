* lone resistor: the DC resistance of the noise probe's resistor, from its current at 0.4 V
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.option num_threads=1
V1 a 0 dc 0.4
XR a 0 0 sky130_fd_pr__res_high_po W=1 L=56

.control
op
let r = -v(a) / i(v1)
print r > lone_resistor.txt
.endc
.end
