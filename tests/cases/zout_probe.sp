* zout probe: parallel RC outputs driven by 1 A, written as the output impedance bench writes them
RL vout 0 10
CL vout 0 100p
IZ 0 vout dc 0 ac 1
RL2 vout2 0 1
CL2 vout2 0 100p
IZ2 0 vout2 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep with 10 and 1 Ohm
ac dec 20 100 1g
wrdata zout_light.dat v(vout) v(vout2)

* sweep with 100 and 10 Ohm
alter rl = 100
alter rl2 = 10
ac dec 20 100 1g
wrdata zout_full.dat v(vout) v(vout2)
.endc
.end
