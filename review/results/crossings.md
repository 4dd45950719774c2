| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of a 40 mV step at gain 10 after power-up from a discharged integrator, at the specification's function limits | at least 9.5, at most 10.5 | 10.049 |  | ss_bcs | 10.021 | 10.049 | met on the schematic |
| offset of the same run before the step, servo on, at the specification's 4 mV | at least -4, at most 4 | -0.17477 | mV | ff_hot_3v0 | -0.17477 | 0.055518 | met on the schematic |
| offset at the operating point, gain 10, nominal devices, at the specification's 4 mV | at least -4, at most 4 | -0.17384 | mV | ff_hot_3v0 | -0.17384 | 0.052211 | met on the schematic |
| -3 dB bandwidth at gain 10 with a 2 pF load, at the specification's 20 MHz | at least 20 | 31.578 | MHz | ss_cold_3v0 | 31.578 | 50.424 | met on the schematic |
| closed-loop peaking at gain 10 with a 2 pF load, at the specification's 1 dB | at most 1 | 0.39577 | dB | ff_hot_3v0 | 0 | 0.39577 | met on the schematic |
| phase margin of the offset loop, at the specification's 60 degrees | at least 60 | 67.364 | deg | ss_cold_3v6 | 67.364 | 71.071 | met on the schematic |
| crossover of the offset loop, at the plan's 55 kHz | at least 55 | 108.22 | kHz | ff_hot_3v0 | 108.22 | 162.66 | met on the schematic |
| 1 when the raw offset lies inside the servo's correction range (VC - VM over -/+ 0.6 V) | at least 1, at most 1 | 1 |  | ss_cold_3v0 | 1 | 1 | met on the schematic |
| least Vds - Vdsat of MP5S with OUT within REF -/+ 0.3 V, above 0 | at least 0 | 208.41 | mV | ss_bcs | 208.41 | 645.29 | met on the schematic |
| the same for MP5 | at least 0 | 1638.4 | mV | ff_hot_3v0 | 1638.4 | 2143.7 | met on the schematic |
| the same for MN6 | at least 0 | 1639 | mV | ff_hot_3v0 | 1639 | 2194.6 | met on the schematic |
| the same for MN6S | at least 0 | 142.87 | mV | ss_bcs | 142.87 | 621.98 | met on the schematic |
| the same for MN7 | at least 0 | 1024 | mV | ff_hot_3v0 | 1024 | 1360.9 | met on the schematic |
| the same for MP8 | at least 0 | 1025.5 | mV | ff_hot_3v0 | 1025.5 | 1360.4 | met on the schematic |
| -3 dB frequency of the PMOS mirror into Z at the amplifier's M1 current, plan's budget 150 MHz | at least 150 | 52.774 | MHz | ff_hot_3v0 | 52.774 | 76.429 | missed on the schematic |
| -3 dB frequency of the NMOS mirror into Z at the amplifier's M2 current, plan's budget 150 MHz | at least 150 | 83.857 | MHz | ff_hot_3v0 | 83.857 | 119.58 | missed on the schematic |
| supply current of the bias cell with its 20 uA reference, plan's budget 80 uA | at most 80 | 74.012 | uA | ff_wcs | 72.238 | 74.012 | met on the schematic |
| current into the PB diode, 20 uA within 20 %, a loose bound that shows the mirror copies | at least 16, at most 24 | 21.514 | uA | ff_wcs | 21.033 | 21.514 | met on the schematic |
| current into the NCAS diode, 10 uA within 20 %, a loose bound | at least 8, at most 12 | 10.846 | uA | ff_wcs | 10.518 | 10.846 | met on the schematic |
| current out of the PCAS diode, 10 uA within 20 %, a loose bound | at least 8, at most 12 | 10.44 | uA | ff_wcs | 9.9242 | 10.44 | met on the schematic |
| current into the VM diode, 10 uA within 20 %, a loose bound | at least 8, at most 12 | 10.862 | uA | ff_wcs | 10.553 | 10.862 | met on the schematic |
