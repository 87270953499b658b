| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Isolation TX-RX in transmit at 10 GHz | at least 25 | 30.243 | dB | tt l_return=50p | 30.243 | 36.691 | passed somehow |
