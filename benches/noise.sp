noise: output noise at 20 and 1 mA, VREF through its source resistance, 10 Hz to 10 MHz
* .noise needs the default solver: KLU breaks it
.include $ROOT/spice/ldo_analog.sp
.option num_threads=1 gmin=1e-15
VIN vin 0 {vdd}

* --- reference through its source resistance (18 kOhm at tt), whose noise is in the figure
VREFS vrefs 0 dc {vref} ac 1
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1

* --- the circuit, regulating (the controls tied to run)
XDUT vin 0 vout vref hi lo lo ldo_analog

* --- output capacitor and load
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
ILOAD vout 0 20m

* --- run: each load's spectrum with the reference resistor's own parts, and every device's integral
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach load 20m 1m
  alter iload dc = $load
  noise v(vout) vrefs dec 20 10 10meg 1
  set totals = $curplot
  setplot previous
  wrdata noise_{$load}.dat onoise_spectrum onoise_r.xrref.rbody onoise_r.xrref.rhead
  setplot $totals
  print all > noise_{$load}_totals.txt
end
.endc
.end
