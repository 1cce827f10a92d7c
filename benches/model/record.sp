model: long record of wakes, sleeps and load bursts, the sequencer in d_cosim
.include ${header}
.option num_threads=1
.model ldo_fit ldo ${parameters}
VIN vin 0 ${vdd}
VREFS vrefs 0 ${vref}
XRREF vrefs vref 0 sky130_fd_pr__res_high_po W=1 L=56
NDUT vin 0 vout vref bias_en pre qfg_hold vout ldo_fit
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224
* load: set current in amperes as volts; it collapses as VOUT falls, so a sleeping output is not driven negative
VSET iset 0 ${load}
BLOAD vout 0 I = V(iset) * (1 - exp(-V(vout) / 0.05))

* sequencer (rtl/ldo_seq.sv in Icarus), reset released at 0.2 us
* The 10 MHz clock is a pulse through a bridge: a d_osc clock made the Icarus shim report time reversals
* when ngspice cut a step short at a clock edge.
VEN en 0 ${enable}
VRST rst_n 0 PWL(0 0 0.2u 0 0.21u ${vdd})
AIN [clk rst_n en] [d_clk d_rst_n d_en] to_logic
VCLK clk 0 PULSE(0 ${vdd} 0 1n 1n 49n 100n)
ASEQ [d_clk d_rst_n d_en] [d_bias_en d_pre d_qfg_hold d_rdy] sequencer
AOUT [d_bias_en d_pre d_qfg_hold d_rdy] [bias_en pre qfg_hold rdy] to_analog
.model to_logic adc_bridge in_low=${vhalf} in_high=${vhalf} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=${vdd} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["${vvp}"]
.control
pre_osdi ${osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(rdy) v(iset)
tran 5n ${stop}
wrdata record.dat v(vout) v(en) v(rdy) v(iset)
.endc
.end
