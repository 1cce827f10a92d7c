| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| undershoot_stretch | at most 150 | 212.5 | mV | fast | 113.59 | 212.5 | missed on the schematic (stretch) |
| VIN ripple to VOUT at 100 kHz, 20 mA | at least 25 | 22.304 | dB | slow | 22.304 | 27.127 | missed on the schematic (stretch) |
| output noise, rms from 10 Hz to 10 MHz at 20 mA, without the VREF source resistor's share (.noise estimate; the plan's aim, no row of the specification) | at most 150 | 256.33 | uV | fast | 197.95 | 256.33 | missed on the schematic (stretch) |
