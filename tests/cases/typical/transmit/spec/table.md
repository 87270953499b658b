| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Insertion loss ANT-TX in transmit, worst from 9 to 11 GHz | at most 3 | 4.707 | dB | tt l_return=1p | 4.5745 | 4.707 | missed on the schematic |
| Isolation TX-RX in transmit at 10 GHz | at least 25 | 30.243 | dB | tt l_return=50p | 30.243 | 36.691 | met on the schematic |
| Insertion loss ANT-TX in transmit, stretch | at most 2.2 | 4.707 | dB | tt l_return=1p | 4.5745 | 4.707 | missed on the schematic (stretch) |
