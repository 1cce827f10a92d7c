dc: VOUT accuracy over VIN and load, from the operating point
.include $ROOT/spice/ldo_analog.sp
.option num_threads=1 gmin=1e-15
VIN vin 0 {vdd}

* --- reference through its source resistance
VREFS vrefs 0 {vref}
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1

* --- the circuit
XDUT vin 0 vout vref hi lo lo ldo_analog

* --- output capacitor and load
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 mult=1
ILOAD vout 0 0

* --- run and measure
.control
set num_threads=1
let worst = 0
let n = 0
foreach v 1.62 1.8 1.98
  alter vin dc = $v
  foreach il 0 100u 20m
    alter iload dc = $il
    op
    if length(v(vout)) < 1
      echo "dc: operating point failed"
      quit 1
    end
    let e = abs(v(vout) - 1.35)
    echo "point vin=$v iload=$il vout=$&v(vout) vg=$&v(xdut.vg)"
    if e > worst
      let worst = e
    end
    let n = n + 1
  end
end
if n = 9
  let wmv = worst * 1000
  echo "vout_err_mv = $&wmv"
end
.endc
.end
