wakefull: a wake with the domain already drawing 20 mA
.include $ROOT/spice/ldo_analog.sp
.include $ROOT/spice/ldo.sp
* KLU for run time; a .noise analysis added here would need the default solver
.option num_threads=1 gmin=1e-15 reltol=1e-4 klu
VIN vin 0 {vdd}

* --- digital sources through kit buffers
VDIG vdig 0 1.8
VENS ens 0 PWL(0 0 1u 0 1.001u 1.8)
VCLKS clks 0 PULSE(0 1.8 25n 1n 1n 49n 100n)
VRSTS rsts 0 PWL(0 0 0.5u 0 0.501u 1.8)
XBEN ens 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
XBCK clks 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
XBRS rsts 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2

* --- reference through its source resistance
VREFS vrefs 0 {vref}
XRREF2 vrefs vref2 0 sky130_fd_pr__res_high_po W=1 L=56

* --- the circuit
XLOADED vin 0 vout20 vref2 en clk rst_n rdy20 ldo

* --- output capacitor, and 20 mA through a 1:100 mirror
XCL2 vout20 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILREF vdig nref 200u
XLD nref nref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLM vout20 nref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100

* --- run and measure
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 12u
wrdata wakefull.dat v(vout20) v(rdy20)
meas tran m_rdy20 when v(rdy20)=0.9 rise=1
let r20 = m_rdy20 * 1e6
echo "t_rdy20_us = $&r20"
.endc
.end
