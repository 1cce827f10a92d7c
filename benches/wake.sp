wake: EN rising at 1 mA, time to VOUT within 2% of its final value
.include $ROOT/spice/ldo_analog.sp
.include $ROOT/spice/ldo.sp
* KLU for run time; a .noise analysis added here would need the default solver
.option num_threads=1 gmin=1e-15 reltol=1e-4 klu
VIN vin 0 {vdd}
VDIG vdig 0 1.8
* --- digital sources through kit buffers
VENS ens 0 PWL(0 0 2u 0 2.001u 1.8)
VCLKS clks 0 PULSE(0 1.8 25n 1n 1n 49n 100n)
VRSTS rsts 0 PWL(0 0 0.5u 0 0.501u 1.8)
XBEN ens 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
XBCK clks 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
XBRS rsts 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2
* --- the macro
VREFS vrefs 0 {vref}
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XDUT vin 0 vout vref en clk rst_n rdy ldo
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
* --- load, 1 mA through a 1:100 mirror
ILREF vdig nref 10u
XLD nref nref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLM vout nref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 10u
wrdata wake.dat v(en) v(vout) v(xdut.xana.xea.qf) v(xdut.xana.xea.qr) v(xdut.xana.vg) v(rdy) v(xdut.xana.vqp) v(xdut.xana.hqp) v(xdut.xana.vqn) v(xdut.xana.hqn)
let vmin = vecmin(v(vout))
echo "vout_min_v = $&vmin"
* hold error: each held gate just before the release (5.33 us) against its settled level
meas tran m_qf0 find v(xdut.xana.xea.qf) at=5.25u
meas tran m_qf1 avg v(xdut.xana.xea.qf) from=9u to=10u
meas tran m_qr0 find v(xdut.xana.xea.qr) at=5.25u
meas tran m_qr1 avg v(xdut.xana.xea.qr) from=9u to=10u
let sh = abs(m_qf0 - m_qf1) * 1000
if abs(m_qr0 - m_qr1) * 1000 > sh
  let sh = abs(m_qr0 - m_qr1) * 1000
end
echo "hold_error_mv = $&sh"
* hold lift: how far VOUT's rise moves either held gate during the hold
meas tran m_qfhi max v(xdut.xana.xea.qf) from=3.1u to=5.2u
meas tran m_qflo min v(xdut.xana.xea.qf) from=3.1u to=5.2u
meas tran m_qrhi max v(xdut.xana.xea.qr) from=3.1u to=5.2u
meas tran m_qrlo min v(xdut.xana.xea.qr) from=3.1u to=5.2u
let lift = abs(m_qfhi - m_qf0) * 1000
if abs(m_qflo - m_qf0) * 1000 > lift
  let lift = abs(m_qflo - m_qf0) * 1000
end
if abs(m_qrhi - m_qr0) * 1000 > lift
  let lift = abs(m_qrhi - m_qr0) * 1000
end
if abs(m_qrlo - m_qr0) * 1000 > lift
  let lift = abs(m_qrlo - m_qr0) * 1000
end
echo "hold_lift_mv = $&lift"
* EN to RDY, 4.04 us when the sequencer counts right
meas tran m_rdy when v(rdy)=0.9 rise=1
let trdy = (m_rdy - 2u) * 1e6
echo "t_rdy_us = $&trdy"
* hold release to RDY, 0.7 us when the sequencer counts right
meas tran m_rel when v(xdut.qfg_hold)=0.9 fall=last
let lead = (m_rdy - m_rel) * 1e6
echo "t_lead_us = $&lead"
.endc
.end
