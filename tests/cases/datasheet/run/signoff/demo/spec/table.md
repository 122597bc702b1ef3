| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|code + 0.5 - p(k)\| | at most 1 | 0.75 | LSB | ss | 0.25 | 0.75 | met on the schematic |
| OTA DC gain | at least 60 | 68 | dB | ff | 68 | 70.25 | met on the schematic |
| Offset sigma | at most 0.2 | 0.16 | LSB | ff, sigma of 40 samples | 0.09 | 0.16 | met on the schematic |
| Model-to-transistor code difference | at most 1 |  | LSB |  |  |  | not measured |
| 15/16 transition | at least -5, at most 5 | -4 | mV | ff | -4 | 1.5 | met on the schematic |
| Output noise | at most 0.05 | 0.0095 | LSB | ff | 0.007 | 0.0095 | met on the schematic (stretch) |
