* noise probe: the reference resistor alone, buffered to VOUT, written as the noise bench writes it
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.option num_threads=1
VREFS vrefs 0 dc 0.4 ac 1
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
EBUF vout 0 vref 0 1       $ noiseless unity buffer: VOUT carries the resistor's open-circuit noise alone
ILOAD vout 0 20m           $ loads an ideal source, so neither load moves the noise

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
