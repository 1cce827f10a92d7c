func: the whole macro at work: reset, wake, 1 mA, 0.1 to 20 mA and back, shutdown, wake again
.include $ROOT/spice/ldo_analog.sp
.include $ROOT/spice/ldo.sp
* KLU for run time; a .noise analysis added here would need the default solver
.option num_threads=1 gmin=1e-15 reltol=1e-4 klu
VIN vin 0 {vdd}

* --- digital sources through kit buffers
VDIG vdig 0 1.8
VENS ens 0 PWL(0 0 1u 0 1.001u 1.8 18u 1.8 18.001u 0 22u 0 22.001u 1.8)
VCLKS clks 0 PULSE(0 1.8 25n 1n 1n 49n 100n)
VRSTS rsts 0 PWL(0 0 0.5u 0 0.501u 1.8)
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
* load: 1:100 nfet mirror of a bench current (10 uA for 1 mA)
ILREF vdig nref PWL(0 10u 6.5u 10u 7.5u 1u 10u 1u 11u 200u 14u 200u 15u 1u 20u 1u 20.001u 10u)
XLD nref nref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLM vout nref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100

* --- run and measure
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 28u
wrdata func.dat v(vout) v(en) v(rdy) i(vin)
let vmin = vecmin(v(vout))
echo "vout_min_v = $&vmin"
.endc
.end
