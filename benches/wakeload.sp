wakeload: a wake with no load on the domain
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
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56

* --- the circuit
XNOLOAD vin 0 vout0 vref en clk rst_n rdy0 ldo

* --- output capacitor
XCL1 vout0 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224

* --- run and measure
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 12u
wrdata wakeload.dat v(vout0) v(rdy0)
meas tran m_rdy0 when v(rdy0)=0.9 rise=1
let r0 = m_rdy0 * 1e6
echo "t_rdy0_us = $&r0"
.endc
.end
