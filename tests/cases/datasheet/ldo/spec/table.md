| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| undershoot_stretch | at most 150 | 201.22 | mV | fast | 112.45 | 201.22 | missed on the schematic (stretch) |
| VIN ripple to VOUT at 100 kHz, 20 mA | at least 25 | 21.946 | dB | slow | 21.946 | 26.863 | missed on the schematic (stretch) |
| output noise, rms from 10 Hz to 10 MHz at 20 mA, without the VREF source resistor's share (.noise estimate; the plan's aim, no row of the specification) | at most 150 | 334.28 | uV | fast | 251.7 | 334.28 | missed on the schematic (stretch) |
