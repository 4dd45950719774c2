| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| R3: sigma of 30 mismatch samples with mismatch in cmp and integ only, against the plan's 0.5 mV for the pair and 0.3 mV for its load | at most 0.6 | 0.44633 | mV | tt, sigma of 30 samples | 0.44633 | 0.44633 | met on the schematic |
| R3: mean -/+ 3 sigma of the same 30 samples, within the specification's 4 mV | at least -4, at most 4 | -1.3724 | mV | tt, 3sigma of 30 samples | -1.3724 | 1.3055 | met on the schematic |
