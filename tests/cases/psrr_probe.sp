* psrr probe: an RC divider from VIN, written as the rejection bench writes it
VIN vin 0 dc 1.8 ac 1
R1 vin vout 9k
R2 vout 0 1k
C2 vout 0 10n              $ pole at 1 / (2 pi 900 Ohm 10n) = 17.68 kHz

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
wrdata psrr.dat v(vout) v(vin)
.endc
.end
