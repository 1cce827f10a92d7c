model: error amplifier, transconductance, output admittance and the Ahuja path (AC)
.include ${header}
.include ${netlist}
.option num_threads=1 gmin=1e-15
VIN vin 0 ${vdd}
VREF vref 0 ${vref}
XTIE 0 0 vin vin hi lo sky130_fd_sc_hd__conb_1
* transconductance: FB driven, VG held
VFBA fba 0 ${fb_zero} ac 1
VOUTA vouta 0 ${vout}
VGA vga 0 ${vg_hold}
XBIASA vin 0 hi vbna vbpa ldo_bias
XEAA vin 0 vref fba vga vouta vouta vbna vbpa lo holdba pga gna gpa hqpa hqna vqpa vqna ldo_ea
XPUA vin 0 lo lo hi preba holdba vga pga gna gpa hqpa hqna vqpa vqna ldo_pullup
* output admittance: VG driven
VFBB fbb 0 ${fb_zero}
VOUTB voutb 0 ${vout}
VGB vgb 0 ${vg_hold} ac 1
XBIASB vin 0 hi vbnb vbpb ldo_bias
XEAB vin 0 vref fbb vgb voutb voutb vbnb vbpb lo holdbb pgb gnb gpb hqpb hqnb vqpb vqnb ldo_ea
XPUB vin 0 lo lo hi prebb holdbb vgb pgb gnb gpb hqpb hqnb vqpb vqnb ldo_pullup
* Ahuja path: VOUT driven, the detectors' plate held, VG held
VFBC fbc 0 ${fb_zero}
VOUTC voutc 0 ${vout} ac 1
VQC voutqc 0 ${vout}
VGC vgc 0 ${vg_hold}
XBIASC vin 0 hi vbnc vbpc ldo_bias
XEAC vin 0 vref fbc vgc voutc voutqc vbnc vbpc lo holdbc pgc gnc gpc hqpc hqnc vqpc vqnc ldo_ea
XPUC vin 0 lo lo hi prebc holdbc vgc pgc gnc gpc hqpc hqnc vqpc vqnc ldo_pullup
* detectors and Ahuja path together: VOUT and the detectors' plate driven, VG held
VFBD fbd 0 ${fb_zero}
VOUTD voutd 0 ${vout} ac 1
VGD vgd 0 ${vg_hold}
XBIASD vin 0 hi vbnd vbpd ldo_bias
XEAD vin 0 vref fbd vgd voutd voutd vbnd vbpd lo holdbd pgd gn_d gpd hqpd hqnd vqpd vqnd ldo_ea
XPUD vin 0 lo lo hi prebd holdbd vgd pgd gn_d gpd hqpd hqnd vqpd vqnd ldo_pullup
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
wrdata amp_ac.dat i(vga) i(vgb) i(vgc) i(vgd)
.endc
.end
