* ldo_div: feedback divider, 1.35 V to 0.4 V
.subckt ldo_div VOUT FB VSS
* --- 27 equal units, 19 above FB and 8 below
* W = 1 for matching, L = 14: 4.9 kOhm, 10 uA in all
XRU1 VOUT n1 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU2 n1 n2 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU3 n2 n3 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU4 n3 n4 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU5 n4 n5 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU6 n5 n6 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU7 n6 n7 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU8 n7 n8 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU9 n8 n9 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU10 n9 n10 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU11 n10 n11 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU12 n11 n12 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU13 n12 n13 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU14 n13 n14 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU15 n14 n15 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU16 n15 n16 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU17 n16 n17 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU18 n17 n18 VSS sky130_fd_pr__res_high_po W=1 L=14
XRU19 n18 FB VSS sky130_fd_pr__res_high_po W=1 L=14
XRL1 FB m1 VSS sky130_fd_pr__res_high_po W=1 L=14
XRL2 m1 m2 VSS sky130_fd_pr__res_high_po W=1 L=14
XRL3 m2 m3 VSS sky130_fd_pr__res_high_po W=1 L=14
XRL4 m3 m4 VSS sky130_fd_pr__res_high_po W=1 L=14
XRL5 m4 m5 VSS sky130_fd_pr__res_high_po W=1 L=14
XRL6 m5 m6 VSS sky130_fd_pr__res_high_po W=1 L=14
XRL7 m6 m7 VSS sky130_fd_pr__res_high_po W=1 L=14
XRL8 m7 VSS VSS sky130_fd_pr__res_high_po W=1 L=14

* --- end dummies
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po W=1 L=14
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po W=1 L=14

* --- estimated wire load
CW_FB FB VSS 15f
.ends ldo_div
