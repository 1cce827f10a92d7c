| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| undershoot_stretch | at most 150 | 144.94 | mV | fast | 102.7 | 144.94 | met on the schematic (stretch) |
| VIN ripple to VOUT at 100 kHz, 20 mA | at least 25 | 20.464 | dB | slow | 20.464 | 23.3 | missed on the schematic (stretch) |
| output noise, rms from 10 Hz to 10 MHz at 20 mA, without the VREF source resistor's share (.noise estimate; the plan's aim, no row of the specification) | at most 150 | 323.85 | uV | fast | 247.86 | 323.85 | missed on the schematic (stretch) |
