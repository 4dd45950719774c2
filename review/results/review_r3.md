| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| R3: sigma of 30 mismatch samples with mismatch in cmp and integ only, against the plan's 0.5 mV for the pair and 0.3 mV for its load | at most 0.6 | 0.4475 | mV | tt, sigma of 30 samples | 0.4475 | 0.4475 | met on the schematic |
| R3: mean -/+ 3 sigma of the same 30 samples, within the specification's 4 mV | at least -4, at most 4 | -1.3571 | mV | tt, 3sigma of 30 samples | -1.3571 | 1.3279 | met on the schematic |
