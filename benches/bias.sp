bias: ldo_bias start-up and unit currents

.include $ROOT/benches/bias_load.sp

* --- copy A: enabled after 4 us in the clamped state
VIN   vin  0 {vdd}
VINL  vinl 0 {vdd}
VEN   enp  0 PWL(0 0 4u 0 4.01u {vdd})
REN   enp  en 1k
XA    vin 0 en vbn vbp ldo_bias
XLDA  vinl vbn vbp vdn vdp vinl line_load
* measured units, drains at vdd/2
XUNA  dun  vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUPA  dup  vbp vinl vinl sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VDN   vdn 0 {vdd/2}
VUN   vdn dun 0
VDP   vdp 0 {vdd/2}
VUP   dup vdp 0

* --- copy B: VIN ramps with BIAS_EN tied to VIN
VIN2  vin2 0 PWL(0 0 20u {vdd})
XB    vin2 0 vin2 vbn2 vbp2 ldo_bias
XLDB  vin2 vbn2 vbp2 vdn vin2 vin2 line_load
XUNB  dun2 vbn2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
VUN2  vdn dun2 0

.options method=gear
.control
set num_threads=1
* gear, not trap: trap leaves a slow false drift in the branch currents after the edge
tran 2n 30u 0 5n
let ia   = i(vun)
let ipa  = i(vup)
let isup = -i(vin)
let ib   = i(vun2)

* A failed meas keeps its old value, so preset each to a sentinel and print only if it moved.
let m_iu = -1
let m_iup = -1
let m_is = -1
let m_ioff = -1
let m_ir = -1
let m_ts = -1
let m_tr = -1
let m_vr = -1
meas tran m_iu   avg ia   from=25u to=30u
meas tran m_iup  avg ipa  from=25u to=30u
meas tran m_is   avg isup from=25u to=30u
meas tran m_ioff avg isup from=1u  to=3.9u
meas tran m_ir   avg ib   from=28u to=30u
if m_iu > -1
  let x = m_iu*1e6
  echo "i_unit_ua = $&x"
end
* start-up time only when the block has started (else the 5 % band is noise)
if m_iu > 0.1u
  let err = abs(ia - m_iu)/m_iu
  meas tran m_ts when err=0.05 cross=last from=4u to=30u
  if m_ts > 4u
    let x = (m_ts - 4.005u)*1e6
    echo "t_start_us = $&x"
  end
end
if m_iup > -1
  let x = m_iup*1e6
  echo "i_unitp_ua = $&x"
end
if m_is > -1
  let x = m_is*1e6
  echo "i_supply_ua = $&x"
end
if m_ioff > -1
  let x = m_ioff*1e6
  echo "i_off_ua = $&x"
end
if m_ir > -1
  let x = m_ir*1e6
  echo "i_ramp_ua = $&x"
end
if m_ir > 0.1u
  let errb = abs(ib - m_ir)/m_ir
  meas tran m_tr when errb=0.05 cross=last from=0 to=30u
  if m_tr > 0
    meas tran m_vr find v(vin2) at=m_tr
    if m_vr > 0
      echo "v_ramp_on_v = $&m_vr"
    end
  end
end
.endc
.end
