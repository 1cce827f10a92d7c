| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| undershoot_stretch | at most 150 | 196.31 | mV | fast | 111 | 196.31 | missed on the schematic (stretch) |
| VIN ripple to VOUT at 100 kHz, 20 mA | at least 25 | 21.961 | dB | slow | 21.961 | 26.872 | missed on the schematic (stretch) |
| output noise, rms from 10 Hz to 10 MHz at 20 mA, without the VREF source resistor's share (.noise estimate; the plan's aim, no row of the specification) | at most 150 | 366.36 | uV | fast | 276.42 | 366.36 | missed on the schematic (stretch) |
