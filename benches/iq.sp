iq: quiescent VIN current, enabled and settled, no load, clock running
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
XDUT vin 0 vout vref en clk rst_n rdy ldo

* --- output capacitor and load
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224

* --- run and measure
.control
set num_threads=1
tran 5n 11u
meas tran m_iq avg i(vin) from=9u to=11u
if m_iq < 0
  let iqua = -m_iq * 1e6
  echo "iq_ua = $&iqua"
end
.endc
.end
