* ldo_bias: constant-gm bias generator
.subckt ldo_bias VIN VSS BIAS_EN VBN VBP

* --- enable complement
* L = 0.5 against leakage at ff 100 C
XMIP ENB BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- core
* Build each diode of parallel units at 1 uA each, so the lines keep their values and gain the gm that settles
* their load within BIAS. VBP gets twice VBN's units because its load (1.1 pF with the HQN tail) is twice VBN's.
* M1: 2 nfet units, gm/ID 13; VBN copies 1:1
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* M2: 8 units per unit of M3 (K = 8, 97 mV across R), gm/ID 21; same unit as M1 so width shifts cancel
XM2 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
* M3: 4 pfet units, gm/ID 10.5; VBP copies 1:1
XM3 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* M4: 2 units into M1, VDS matched to M3's
XM4 VBN VBP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* R: 4 strings of 5 x 19.6 kOhm in parallel, 1 uA a string at tt
XR1 NR NR1 VSS sky130_fd_pr__res_high_po W=0.35 L=18.75 m=4 mult=4
XR2 NR1 NR2 VSS sky130_fd_pr__res_high_po W=0.35 L=18.75 m=4 mult=4
XR3 NR2 NR3 VSS sky130_fd_pr__res_high_po W=0.35 L=18.75 m=4 mult=4
XR4 NR3 NR4 VSS sky130_fd_pr__res_high_po W=0.35 L=18.75 m=4 mult=4
XR5 NR4 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=18.75 m=4 mult=4

* --- clamps, on while BIAS_EN is low
* VBN to VSS; leaks 0.1 pA when open
XMCN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VBP to VIN
XMCP VBP BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- start-up
* sense supply, open while BIAS_EN is low
XMSE SP1 ENB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-up of SNS, 41 nA once running. Two L = 8 in series, because a single L = 20 pfet lands in a
* model bin that fails at ss (Pclm < 0).
XMSP1 SP2 VBN SP1 VIN sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2 SNS VBN SP2 VIN sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense: a unit on VBN, 6 to 1000 times the pull-up
XMSN SNS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold SNS at "started" while BIAS_EN is low
XMSC SNS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inject: pulls VBP down while SNS is high; with the macro's load the kick ends 0.08 to 0.17 us after BIAS_EN
XMIJ VBP SNS IJ1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inject enable
XMIE IJ1 BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- estimated wire loads
* 100 um lines to the amplifier
Cw_vbn VBN VSS 20f
Cw_vbp VBP VSS 20f
Cw_nr NR VSS 8f
Cw_sns SNS VSS 2f
Cw_enb ENB VSS 2f
.ends ldo_bias
