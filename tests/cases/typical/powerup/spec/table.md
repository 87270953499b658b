| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gate drives at their reset state after power-up with reset held | at least 7 | none |  | tt |  |  | not measured on the schematic |
