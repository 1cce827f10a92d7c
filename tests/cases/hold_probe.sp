* hold probe: unity-gain followers driven as the hold-loop bench drives its buffers
* a one-pole follower, 60 dB with its pole at 10 kHz
IQP 0 vqp dc 0 ac 0
RQP vqp 0 1k
EP xp 0 vqp hqp 1000
RPP xp yp 1k
CPP yp 0 15.9155n          $ 1 / (2 pi 1k 15.9155n) = 10 kHz
EBP hqp 0 yp 0 1

* a two-pole follower, the same with a second pole at 10 MHz
IQN 0 vqn dc 0 ac 0
RQN vqn 0 1k
EN xn 0 vqn hqn 1000
RPN xn yn 1k
CPN yn 0 15.9155n
EIN zn 0 yn 0 1
RSN zn wn 1k
CSN wn 0 15.9155p          $ 10 MHz
EBN hqn 0 wn 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter iqp acmag = 1
ac dec 20 10 1g
alter iqp acmag = 0
alter iqn acmag = 1
ac dec 20 10 1g

* keep each follower's input and output, from its own run
let vhqp = ac1.v(hqp)
let vvqp = ac1.v(vqp)
let vhqn = v(hqn)
let vvqn = v(vqn)
wrdata holdloop.dat vhqp vvqp vhqn vvqn
.endc
.end
