| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| R1: loop broken at VC and VC - VM swept over -/+ 0.6 V, 1 when INN - INP changes sign inside the sweep | at least 1, at most 1 | 1 |  | sf_hot | 1 | 1 | met on the schematic |
| R1: Rinv, 1/(gm1 + gm2) of the class-AB pair, at the null, plan's budget 450 ohm | at most 450 | 667.23 | ohm | sf_hot | 609 | 667.23 | missed on the schematic |
| R2: offset 20 us after power-up less its final value, at the specification's 1 mV | at least -1, at most 1 | -0.0003219 | mV | sf_hot | -0.0003219 | -0.00013269 | met on the schematic |
| R2: servo crossover, at least the plan's 55 kHz at every corner | at least 55 | 93.73 | kHz | sf_hot | 93.73 | 143.52 | met on the schematic |
| R2: servo phase margin, at least 60 degrees at every corner | at least 60 | 69.515 | deg | ss_cold | 69.515 | 72.849 | met on the schematic |
| R3: sigma of 30 mismatch samples with mismatch in every device, against the plan's total of 0.95 mV | at most 0.95 | 0.65089 | mV | tt, sigma of 30 samples | 0.65089 | 0.65089 | met on the schematic |
| R3: mean -/+ 3 sigma of the same 30 samples, within the specification's 4 mV | at least -4, at most 4 | -2.056 | mV | tt, 3sigma of 30 samples | -2.056 | 1.8493 | met on the schematic |
| R4: -3 dB frequency of the PMOS mirror into Z at the amplifier's M1 current, plan's budget 150 MHz | at least 150 | 54.339 | MHz | ff_hot | 54.339 | 54.339 | missed on the schematic |
| R4: -3 dB frequency of the NMOS mirror into Z at the amplifier's M2 current, plan's budget 150 MHz | at least 150 | 86.546 | MHz | ff_hot | 86.546 | 86.546 | missed on the schematic |
| R4: closed-loop peaking at gain 10, at the specification's 1 dB | at most 1 | 0.48029 | dB | ff_hot | 1e-05 | 0.48029 | met on the schematic |
| R4: NMOS mirror diode voltage, below the plan's 1.2 V | at most 1.2 | 1.0044 | V | ss_cold | 0.81616 | 1.0044 | met on the schematic |
| R4: PMOS mirror diode voltage below VDD, below the plan's 1.2 V | at most 1.2 | 1.0906 | V | ss_cold | 0.87451 | 1.0906 | met on the schematic |
| R5: least Vds - Vdsat of MP5S with OUT within REF -/+ 0.3 V, above 0 | at least 0 | 206.69 | mV | ss_cold | 206.69 | 243.22 | met on the schematic |
| R5: the same for MP5 | at least 0 | 1738.1 | mV | sf_hot | 1738.1 | 1851.5 | met on the schematic |
| R5: the same for MN6 | at least 0 | 1669.2 | mV | sf_hot | 1669.2 | 1893.8 | met on the schematic |
| R5: the same for MN6S | at least 0 | 139.66 | mV | ss_cold | 139.66 | 285.04 | met on the schematic |
| R5: the same for MN7 | at least 0 | 1021.3 | mV | sf_hot | 1021.3 | 1058.9 | met on the schematic |
| R5: the same for MP8 | at least 0 | 1023.7 | mV | sf_hot | 1023.7 | 1058 | met on the schematic |
| R5: whole-amplifier gain of a 40 mV step, at the specification's function limits | at least 9.5, at most 10.5 | 10.056 |  | ss_cold | 10.013 | 10.056 | met on the schematic |
| R6: obuf with 2 pF, rnet and both gsw cells on OUT, output pole above the plan's 120 MHz | at least 120 | 192.04 | MHz | ss_cold | 192.04 | 192.04 | met on the schematic |
| R6: low-frequency gain from Z to OUT, at least the plan's 0.95 | at least 0.95 | 0.9534 |  | ss_cold | 0.9534 | 0.9534 | met on the schematic |
| R6: DC gain error at gain 10, at the specification's 1.5 % | at least -1.5, at most 1.5 | 0.33579 | % | ss_cold | 0.33579 | 0.33579 | met on the schematic |
| R6: DC gain error at gain 50, a loose bound since no limit is set at gain 50 | at least -5, at most 5 | -0.37698 | % | ss_cold | -0.37698 | -0.37698 | met on the schematic |
| R7: time back within 1 mV of the earlier offset at gain 10, integrator not held, a loose bound that only shows it comes back within the run | at least 0, at most 60 | 3.791 | us | tt | 3.791 | 4.1081 | met on the schematic |
| R7: the same at gain 100 | at least 0, at most 60 | 2.6545 | us | ss_cold | 2.6545 | 2.7652 | met on the schematic |
| R8: supply power from a settled transient, at the specification's 5 mW | at least 0, at most 5 | 3.0583 | mW | fs_cold | 2.9627 | 3.0583 | met on the schematic |
| R8: supply power at the operating point, with the fold current printed beside it | at least 0, at most 5 | 3.0583 | mW | fs_cold | 2.9627 | 3.0583 | met on the schematic |
| S1: offset 20 us after power-up at gain 100 less its final value, output clipped at first, no clip hold | at least -1, at most 1 | -0.002775 | mV | sf_hot | -0.002775 | -4.115e-05 | met on the schematic |
