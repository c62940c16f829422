| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer output 1.25 ns into hold against its final held value, input-referred, 100 MHz full-scale input, every corner (schematic) | at most 12.5 |  | mV |  |  |  | not measured |
