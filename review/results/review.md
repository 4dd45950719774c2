| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| R1: loop broken at VC and VC - VM swept over -/+ 0.6 V, 1 when INN - INP changes sign inside the sweep | at least 1, at most 1 | 1 |  | sf_hot | 1 | 1 | met on the schematic |
| R1: Rinv, 1/(gm1 + gm2) of the class-AB pair, at the null, plan's budget 450 ohm | at most 450 | 542.15 | ohm | sf_hot | 532.4 | 542.15 | missed on the schematic |
| R2: offset 20 us after power-up less its final value, at the specification's 1 mV | at least -1, at most 1 | 0.0025043 | mV | sf_hot | 0.0022954 | 0.0025043 | met on the schematic |
| R2: servo crossover, at least the plan's 55 kHz at every corner | at least 55 | 101.27 | kHz | sf_hot | 101.27 | 159.89 | met on the schematic |
| R2: servo phase margin, at least 60 degrees at every corner | at least 60 | 67.637 | deg | ss_cold | 67.637 | 71.615 | met on the schematic |
| R3: sigma of 30 mismatch samples with mismatch in every device, against the plan's total of 0.95 mV | at most 0.95 | 0.57644 | mV | tt, sigma of 30 samples | 0.57644 | 0.57644 | met on the schematic |
| R3: mean -/+ 3 sigma of the same 30 samples, within the specification's 4 mV | at least -4, at most 4 | 1.7345 | mV | tt, 3sigma of 30 samples | -1.7242 | 1.7345 | met on the schematic |
| R4: -3 dB frequency of the PMOS mirror into Z at the amplifier's M1 current, plan's budget 150 MHz | at least 150 | 53.301 | MHz | ff_hot | 53.301 | 53.301 | missed on the schematic |
| R4: -3 dB frequency of the NMOS mirror into Z at the amplifier's M2 current, plan's budget 150 MHz | at least 150 | 84.755 | MHz | ff_hot | 84.755 | 84.755 | missed on the schematic |
| R4: closed-loop peaking at gain 10, at the specification's 1 dB | at most 1 | 0.37731 | dB | ff_hot | 0.04717 | 0.37731 | met on the schematic |
| R4: NMOS mirror diode voltage, below the plan's 1.2 V | at most 1.2 | 0.9978 | V | ss_cold | 0.80972 | 0.9978 | met on the schematic |
| R4: PMOS mirror diode voltage below VDD, below the plan's 1.2 V | at most 1.2 | 1.0837 | V | ss_cold | 0.86762 | 1.0837 | met on the schematic |
| R5: least Vds - Vdsat of MP5S with OUT within REF -/+ 0.3 V, above 0 | at least 0 | 210.4 | mV | ss_cold | 210.4 | 244.97 | met on the schematic |
| R5: the same for MP5 | at least 0 | 1736.3 | mV | sf_hot | 1736.3 | 1847.6 | met on the schematic |
| R5: the same for MN6 | at least 0 | 1667.8 | mV | sf_hot | 1667.8 | 1893.4 | met on the schematic |
| R5: the same for MN6S | at least 0 | 144.81 | mV | ss_cold | 144.81 | 288.95 | met on the schematic |
| R5: the same for MN7 | at least 0 | 1021.7 | mV | sf_hot | 1021.7 | 1060.7 | met on the schematic |
| R5: the same for MP8 | at least 0 | 1025.8 | mV | sf_hot | 1025.8 | 1060.6 | met on the schematic |
| R5: whole-amplifier gain of a 40 mV step, at the specification's function limits | at least 9.5, at most 10.5 | 10.038 |  | ss_cold | 10.035 | 10.038 | met on the schematic |
| R6: obuf with 2 pF, rnet and both gsw cells on OUT, output pole above the plan's 120 MHz | at least 120 | 185.32 | MHz | ss_cold | 185.32 | 185.32 | met on the schematic |
| R6: low-frequency gain from Z to OUT, at least the plan's 0.95 | at least 0.95 | 0.95261 |  | ss_cold | 0.95261 | 0.95261 | met on the schematic |
| R6: DC gain error at gain 10, at the specification's 1.5 % | at least -1.5, at most 1.5 | 0.33871 | % | ss_cold | 0.33871 | 0.33871 | met on the schematic |
| R6: DC gain error at gain 50, a loose bound since no limit is set at gain 50 | at least -5, at most 5 | -0.36132 | % | ss_cold | -0.36132 | -0.36132 | met on the schematic |
| R7: time back within 1 mV of the earlier offset after 10 us with INP 100 mV beyond the input range, worst of gains 10 and 100 in both directions, with the one-sided hold | at least 0, at most 2 | 3.5997 | us | tt | 3.3018 | 3.5997 | missed on the schematic |
| R8: supply power from a settled transient, at the specification's 5 mW | at least 0, at most 5 | 4.0479 | mW | fs_cold | 3.3518 | 4.0479 | met on the schematic |
| R8: supply power at the operating point, with the fold current printed beside it | at least 0, at most 5 | 4.0479 | mW | fs_cold | 3.3518 | 4.0479 | met on the schematic |
| S1: absolute offset 20 us after power-up at gain 100, output clipped at first, with the one-sided hold | at least -1, at most 1 | -0.11133 | mV | sf_hot | -0.11133 | -0.064173 | met on the schematic |
| F1, F2: least Vds - Vdsat of the devices on A, B, the steering outputs, DP, DN and the follower drains, REF and INP at vdd/2 + cm, ss_cold | at least 0 | 46.646 | mV | ss_cold cm=-0.2 | 46.646 | 53.639 | met on the schematic |
