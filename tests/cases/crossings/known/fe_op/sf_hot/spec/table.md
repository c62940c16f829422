| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worse buffer tail's Vsd - Vdsat with +-300 mV held, ss_cold at 1.71 V (schematic) | at least 50 | 212.5 | mV | sf_hot | 212.5 | 212.5 | met on the schematic |
| Preamp gain of comparator 1 at its trip, real buffer and ladder, every corner (schematic) | at least 3 | 2.875 | V/V | sf_hot | 2.875 | 2.875 | missed on the schematic |
| Preamp gain of comparator 4 at its trip, real buffer and ladder, every corner (schematic) | at least 3 | 3.418 | V/V | sf_hot | 3.418 | 3.418 | met on the schematic |
| Preamp gain of comparator 7 at its trip, real buffer and ladder, every corner (schematic) | at least 3 | 3.102 | V/V | sf_hot | 3.102 | 3.102 | met on the schematic |
