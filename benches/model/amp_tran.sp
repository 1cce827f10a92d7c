model: error amplifier, Ahuja path and QFG detectors against VOUT steps (transient)
.include ${header}
.include ${netlist}
* KLU for run time; a .noise analysis added here would need the default solver
.option num_threads=1 gmin=1e-15 klu
VIN vin 0 ${vdd}
VREF vref 0 ${vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
* detectors live, pair balanced: VOUT down 0.2 V, back, up 0.2 V, back (50 ns edges)
VOUTD voutd 0 PWL(0 ${vout} 1u ${vout} 1.05u ${vout_low} 4u ${vout_low} 4.05u ${vout} 6u ${vout}
+ 6.05u ${vout_high} 9u ${vout_high} 9.05u ${vout})
VFBD fbd 0 ${fb_zero}
VGD vgd 0 ${vg_hold}
XBIASD vin 0 hi vbnd vbpd ldo_bias
XEAD vin 0 vref fbd vgd voutd voutd vbnd vbpd lo holdbd pgd gn_d gpd hqpd hqnd vqpd vqnd ldo_ea
XPUD vin 0 lo lo hi prebd holdbd vgd pgd gn_d gpd hqpd hqnd vqpd vqnd ldo_pullup
* the same with the pair switched to its FB side, so the tail booster shows
VFBE fbe 0 ${fb_low}
VGE vge 0 ${vg_hold}
XBIASE vin 0 hi vbne vbpe ldo_bias
XEAE vin 0 vref fbe vge voutd voutd vbne vbpe lo holdbe pge gne gpe hqpe hqne vqpe vqne ldo_ea
XPUE vin 0 lo lo hi prebe holdbe vge pge gne gpe hqpe hqne vqpe vqne ldo_pullup
* detectors held (RUN): VOUT falls 0.2 V in 0.5 us and rises back
VOUTF voutf 0 PWL(0 ${vout} 1u ${vout} 1.5u ${vout_low} 3u ${vout_low} 3.5u ${vout})
VFBF fbf 0 ${fb_zero}
VGF vgf 0 ${vg_hold}
XBIASF vin 0 hi vbnf vbpf ldo_bias
XEAF vin 0 vref fbf vgf voutf voutf vbnf vbpf hi holdbf pgf gnf gpf hqpf hqnf vqpf vqnf ldo_ea
XPUF vin 0 lo hi hi prebf holdbf vgf pgf gnf gpf hqpf hqnf vqpf vqnf ldo_pullup
* Ahuja path alone: the detectors' plate held, VOUT up and down 0.2 V in 20 ns
VOUTC voutc 0 PWL(0 ${vout} 1u ${vout} 1.02u ${vout_high} 3u ${vout_high} 3.02u ${vout} 5u ${vout}
+ 5.02u ${vout_low} 7u ${vout_low} 7.02u ${vout})
VQC voutqc 0 ${vout}
VFBC fbc 0 ${fb_zero}
VGC vgc 0 ${vg_hold}
XBIASC vin 0 hi vbnc vbpc ldo_bias
XEAC vin 0 vref fbc vgc voutc voutqc vbnc vbpc lo holdbc pgc gnc gpc hqpc hqnc vqpc vqnc ldo_ea
XPUC vin 0 lo lo hi prebc holdbc vgc pgc gnc gpc hqpc hqnc vqpc vqnc ldo_pullup
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vgd) i(vge) i(vgf) i(vgc) v(xead.qf) v(xead.qr) v(xeaf.qf) v(xeaf.qr) v(xeac.x2) v(voutd) v(voutf) v(voutc)
tran 1n 11u 0 2n
wrdata amp_tran.dat i(vgd) i(vge) i(vgf) i(vgc) v(xead.qf) v(xead.qr) v(xeaf.qf) v(xeaf.qr) v(xeac.x2) v(voutd) v(voutf) v(voutc)
.endc
.end
