* ldo_pullup: power-down pull-up and pre-charge
.subckt ldo_pullup VIN VSS PRE QFG_HOLD BIAS_EN PREB QFG_HOLDB VG PG GN GP HQP HQN VQP VQN

* --- complements of PRE and QFG_HOLD
XMI1P PREB PRE VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI2P QFG_HOLDB QFG_HOLD VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N QFG_HOLDB QFG_HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* --- VG pull-up, on while PRE is high
* 300 uA, clears 3.5 pF in 15 ns; tens of nA off at ff 100 C
XMPU VG PREB VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- mirror gates held off
XMPG PG PREB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP GP PREB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGN GN PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- detector hold levels parked off while BIAS_EN is low
* Release them with the bias, not with PRE, so the hold buffers settle before VOUT rises.
XMI3P BIAS_ENB BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N BIAS_ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPQ HQP BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQ HQN BIAS_ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bias nodes too, which float with no current
XMPQB VQP BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQB VQN BIAS_ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- estimated wire loads
CW_PREB PREB VSS 5f
CW_HOLDB QFG_HOLDB VSS 5f
.ends ldo_pullup
