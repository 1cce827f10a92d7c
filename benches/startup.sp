startup: VIN ramp from 0 to {vdd} in 20 us and a brown-out to 1.0 V, EN held high
.include $ROOT/spice/ldo_analog.sp
.include $ROOT/spice/ldo.sp
* KLU for run time; a .noise analysis added here would need the default solver
.option num_threads=1 gmin=1e-15 reltol=1e-4 klu
VIN vin 0 PWL(0 0 20u {vdd} 24u {vdd} 25u 1.0 27u 1.0 28u {vdd})

* --- digital sources through kit buffers
VDIG vdig 0 1.8
* power-on reset: RST_N high only while VIN > 1.5 V (times from the VIN ramp above)
VRSTS rsts 0 PWL(0 0 {20u*1.5/vdd} 0 {20u*1.5/vdd+1n} 1.8 {24u+(vdd-1.5)/(vdd-1.0)*1u} 1.8
+ {24u+(vdd-1.5)/(vdd-1.0)*1u+1n} 0 {27u+0.5/(vdd-1.0)*1u} 0 {27u+0.5/(vdd-1.0)*1u+1n} 1.8)
VENS ens 0 1.8
VCLKS clks 0 PULSE(0 1.8 25n 1n 1n 49n 100n)
XBEN ens 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
XBCK clks 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
XBRS rsts 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2

* --- reference through its source resistance
VREFS vrefs 0 {vref}
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56

* --- the circuit
XDUT vin 0 vout vref en clk rst_n rdy ldo

* --- output capacitor and load
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILREF vdig nref 10u
XLD nref nref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLM vout nref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100

* --- run and measure
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 35u
wrdata startup.dat v(vin) v(vout) v(rst_n)
meas tran m_vout avg v(vout) from=34u to=35u
echo "vout_v = $&m_vout"
let vmin = vecmin(v(vout))
echo "vout_min_v = $&vmin"
.endc
.end
