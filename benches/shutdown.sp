shutdown: VIN current with EN low, clock running, from reset and again after a run
.include $ROOT/spice/ldo_analog.sp
.include $ROOT/spice/ldo.sp
* KLU for run time; a .noise analysis added here would need the default solver
.option num_threads=1 gmin=1e-15 reltol=1e-4 klu
VIN vin 0 {vdd}

* --- digital sources through kit buffers
VDIG vdig 0 1.8
VENS ens 0 PWL(0 0 4u 0 4.001u 1.8 11u 1.8 11.001u 0)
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
tran 5n 17u
meas tran m_i1 avg i(vin) from=2u to=4u
meas tran m_i2 avg i(vin) from=15u to=17u
let i1 = -m_i1 * 1e6
let i2 = -m_i2 * 1e6
echo "i_reset_ua = $&i1"
echo "i_after_run_ua = $&i2"
let iw = i1
if i2 > i1
  let iw = i2
end
echo "i_shdn_ua = $&iw"
.endc
.end
