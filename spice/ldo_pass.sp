* ldo_pass: pass device
.subckt ldo_pass VIN VG VOUT
* 2000 um: 28 mA at ss -40 C 1.62 V with VSD 0.25 V; L = 0.18 cuts ff 100 C leakage 30x (0.9 uA)
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 W=2000 L=0.18 nf=100 ad=290 as=300 pd=120 ps=140
* estimated wire load, long gate bus
CW_VG VG VIN 20f
.ends ldo_pass
