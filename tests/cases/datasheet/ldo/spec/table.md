| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| undershoot_stretch | at most 150 | 196.28 | mV | fast | 110.89 | 196.28 | missed on the schematic (stretch) |
| VIN ripple to VOUT at 100 kHz, 20 mA | at least 25 | 21.967 | dB | slow | 21.967 | 26.866 | missed on the schematic (stretch) |
| output noise, rms from 10 Hz to 10 MHz at 20 mA, without the VREF source resistor's share (.noise estimate; the plan's aim, no row of the specification) | at most 150 | 396.06 | uV | fast | 296.92 | 396.06 | missed on the schematic (stretch) |
