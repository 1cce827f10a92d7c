* loop probe: transconductor loops broken as the loop bench breaks its own
* a one-pole loop: 1 mS into 1 Meg at the pass drain, RL || 1 nF at VOUT
G1 pd 0 vout 0 1m
RO pd 0 1meg
RL vout 0 100k
CL vout 0 1n
VPRB pd vout dc 0 ac 0
IPRB 0 pd dc 0 ac 0

* a two-pole loop: the same, its transconductor behind a 200 kHz pole
E2 x2 0 vout2 0 1
RP2 x2 y2 1k
CP2 y2 0 795.775p          $ 1 / (2 pi 1k 795.775p) = 200 kHz
G2 pd2 0 y2 0 1m
RO2 pd2 0 1meg
RL2 vout2 0 100k
CL2 vout2 0 1n
VPRB2 pd2 vout2 dc 0 ac 0
IPRB2 0 pd2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inject at each load, voltage then current, as in the loop bench
foreach load 100k 10k
  alter rl = $load
  alter rl2 = $load

  alter vprb acmag = 1
  alter vprb2 acmag = 1
  alter iprb acmag = 0
  alter iprb2 acmag = 0
  ac dec 20 10 1g
  set vplot = $curplot

  alter vprb acmag = 0
  alter vprb2 acmag = 0
  alter iprb acmag = 1
  alter iprb2 acmag = 1
  ac dec 20 10 1g

  let vpd = {$vplot}.v(pd)
  let vvout = {$vplot}.v(vout)
  let ivprb = i(vprb)
  let vpd2 = {$vplot}.v(pd2)
  let vvout2 = {$vplot}.v(vout2)
  let ivprb2 = i(vprb2)
  wrdata loop_{$load}.dat vpd vvout ivprb vpd2 vvout2 ivprb2
end
.endc
.end
