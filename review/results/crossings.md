| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of a 40 mV step at gain 10 after power-up from a discharged integrator, at the specification's function limits | at least 9.5, at most 10.5 | 10.063 |  | ss_bcs | 10.021 | 10.063 | met on the schematic |
| offset of the same run before the step, servo on, at the specification's 4 mV | at least -4, at most 4 | -0.1714 | mV | ff_hot_3v0 | -0.1714 | 0.075756 | met on the schematic |
| offset at the operating point, gain 10, nominal devices, at the specification's 4 mV | at least -4, at most 4 | -0.17134 | mV | ff_hot_3v0 | -0.17134 | 0.075754 | met on the schematic |
| -3 dB bandwidth at gain 10 with a 2 pF load, at the specification's 20 MHz | at least 20 | 31.024 | MHz | ss_cold_3v0 | 31.024 | 44.736 | met on the schematic |
| closed-loop peaking at gain 10 with a 2 pF load, at the specification's 1 dB | at most 1 | 0.38885 | dB | ff_hot_3v0 | 0 | 0.38885 | met on the schematic |
| phase margin of the offset loop, at the specification's 60 degrees | at least 60 | 68.16 | deg | ss_cold_3v6 | 68.16 | 71.243 | met on the schematic |
| crossover of the offset loop, at the plan's 55 kHz | at least 55 | 106.87 | kHz | ff_hot_3v0 | 106.87 | 154.54 | met on the schematic |
| 1 when the raw offset lies inside the servo's correction range (VC - VM over -/+ 0.6 V) | at least 1, at most 1 | 1 |  | ss_cold_3v0 | 1 | 1 | met on the schematic |
| least Vds - Vdsat of MP5S with OUT within REF -/+ 0.3 V, above 0 | at least 0 | 204.7 | mV | ss_bcs | 204.7 | 643.51 | met on the schematic |
| the same for MP5 | at least 0 | 1640.3 | mV | ff_hot_3v0 | 1640.3 | 2147.5 | met on the schematic |
| the same for MN6 | at least 0 | 1638.7 | mV | ff_hot_3v0 | 1638.7 | 2195.1 | met on the schematic |
| the same for MN6S | at least 0 | 137.72 | mV | ss_bcs | 137.72 | 619.77 | met on the schematic |
| the same for MN7 | at least 0 | 1021.7 | mV | ff_hot_3v0 | 1021.7 | 1359.2 | met on the schematic |
| the same for MP8 | at least 0 | 1023.3 | mV | ff_hot_3v0 | 1023.3 | 1357.8 | met on the schematic |
| -3 dB frequency of the PMOS mirror into Z at the amplifier's M1 current, plan's budget 150 MHz | at least 150 | 53.734 | MHz | ff_hot_3v0 | 53.734 | 78.272 | missed on the schematic |
| -3 dB frequency of the NMOS mirror into Z at the amplifier's M2 current, plan's budget 150 MHz | at least 150 | 85.513 | MHz | ff_hot_3v0 | 85.513 | 122.92 | missed on the schematic |
| supply current of the bias cell with its 20 uA reference, plan's budget 80 uA | at most 80 | 74.012 | uA | ff_wcs | 72.238 | 74.012 | met on the schematic |
| current into the PB diode, 20 uA within 20 %, a loose bound that shows the mirror copies | at least 16, at most 24 | 21.514 | uA | ff_wcs | 21.033 | 21.514 | met on the schematic |
| current into the NCAS diode, 10 uA within 20 %, a loose bound | at least 8, at most 12 | 10.846 | uA | ff_wcs | 10.518 | 10.846 | met on the schematic |
| current out of the PCAS diode, 10 uA within 20 %, a loose bound | at least 8, at most 12 | 10.44 | uA | ff_wcs | 9.9242 | 10.44 | met on the schematic |
| current into the VM diode, 10 uA within 20 %, a loose bound | at least 8, at most 12 | 10.862 | uA | ff_wcs | 10.553 | 10.862 | met on the schematic |
