# Design-review runs

The design review of posnull found eight ways in which the plan could fail (R1 to R8). The plan now carries a fix for each of them, and each fix needs a simulation that shows it holds. This folder contains those simulations. They are kept out of CI and are run by hand with make from the project root, after `include review/review.mk` in the Makefile:

    make review        # every run, about 2 minutes on one core
    make review-r3     # one finding

Each target writes `review/results/RN.txt`. That file holds the md5 of every netlist simulated, each `signoff sim` command, every line that it printed, and a last line `status: complete`. A run that fails leaves `status: FAILED` and the reason as the last line, and make stops with an error. A run fails when signoff sim exits with an error, prints `none` or an ngspice error, leaves out a bench or corner, or leaves `Error`, ` failed` or `Transient op` in any ngspice log. That log check is needed because a failed `meas` only leaves a line in the log, and a failed operating point quietly turns into a transient one.

Every figure below comes from the schematic netlists in `build/netlist/` (with the estimated wire loads) and `cells/rnet.spice`, as they stood when the results were recorded. No layout was simulated.

## How the runs are built

All runs go through `signoff sim` with `review/review.toml`. That configuration includes `signoff/posnull.limits.toml`, so it has the same five corners, and signoff sim accepts it. It lists only the benches used here. Each run writes its own folder, `build/signoff/review.<run>/`, so it never touches the posnull runs, and `make -j3 review` is safe. Every run uses one ngspice thread (`-j 1`) and signoff's fixed seeds, and the same simulator options as the sign-off (`rshunt=1e12` among them).

For R3, make writes copies of the netlists into `build/review/netlist/`. `review/freeze_mismatch.py` adds `mm_ok=0` to every MOS and resistor in bias, ibuf, tz, obuf, gsw and rnet, and cmp and integ are copied unchanged. The run points the configuration at those copies with `-D netlists=... -D rnet=...`, and `sim.sh mismatch` then checks that every sample netlist carries the frozen copies (and that the all-device run does not). The capacitors keep their mismatch, which cannot move a DC offset.

The new decks are described below.

| deck | what it simulates |
|---|---|
| `range.sp` | The amplifier at gain 10 built from its cells as in `benches/servo.sp`, with the steering input VC driven by a source from VM and swept from -0.6 V to +0.6 V in 5 mV steps. The comparison pair drives only its own output. |
| `tz_ac.sp` | Two tz cells with the real bias cell and Z held at vdd/2. One has an AC current out of DP, the other into DN. The DC currents are copied from M1 and M2 of a full amplifier in the same deck, at the same corner. A pole is the -3 dB frequency of the current into Z. |
| `obuf_sweep.sp` | obuf with the bias cell, Z from a source swept over vdd/2 -/+ 1.2 V, and OUT loaded by 2 pF, rnet to REF at vdd/2 and both gsw cells (G10 on). |
| `obuf_ac.sp` | The same output stage at the Z that puts OUT on REF (found by a DC sweep), then AC from Z to OUT. |
| `overrange.sp` | Gains 10 and 100 side by side. Power-up as in the settle bench, INP at REF + 0.2 V (gain 10) or REF + 30 mV (gain 100) from 30 us to 40 us, then back to REF, run to 100 us. |
| `idd.sp` | The amplifier at its operating point, gain 10, loop closed. |
| `diodes.sp` | The same operating point, printing the M1 and M2 currents, Rinv from their gm, and the voltages of the two mirror diodes. |
| `powerup100.sp` | The settle bench at gain 100, printing the absolute offset as well. There is no clip hold, so this shows the start-up that a hold must not break. |

In `obuf_sweep.sp` and `obuf_ac.sp`, INN is left to the network. In the amplifier INN follows REF + (OUT - REF)/10 at gain 10, so the open string draws exactly the same current from OUT.

Rinv is taken as 1/(gm1 + gm2), the model's gm of M1 and M2 in ibuf, whose bulks sit on INN. We checked this once against an AC current into INN at sf_hot with OUT held by a large capacitor and the current into rnet subtracted: 674 ohm against 667 ohm from gm.

The saturation margin in R5 is the PSP model's own `vsat`, which is Vds - Vdsat, positive in saturation for either polarity. The figure is the least value over the points where OUT lies within REF -/+ 0.3 V.

Recovery in R7 is counted from the moment INP returns to REF (40 us) until the input-referred offset (OUT - REF)/G - (INP - REF) stays within 1 mV of its average from 28 us to 30 us. The deck prints 1000 us if the offset is not back by the end of the run. That did not happen.

## Results

| finding | target and deck | prints | recorded result |
|---|---|---|---|
| R1 servo range | `review-r1`, `range.sp` | INN - INP at VC - VM = -0.6, 0 and +0.6 V, the VC - VM that nulls it, steering split (share of the 200 uA tail in MS1, the ICP side), Rinv | sf_hot: raw offset -42.6 mV, range -181.8 to +115.4 mV (297 mV), null at VC - VM = +64.9 mV, inside with 115 mV to spare, split 0.65, Rinv 667 ohm at the null (711 to 841 ohm at the ends)<br>fs_cold: raw offset +118.7 mV, range -47.6 to +209.3 mV (257 mV), null at -194.8 mV, inside with 48 mV to spare, split 0.13, Rinv 609 ohm at the null (527 to 652 ohm at the ends) |
| R2 settling | `review-r2`, `benches/settle.sp`, `benches/servo.sp` | err_4_mv, err_10_mv, err_mv (at 20 us), fc_khz, pm_deg | sf_hot: 9.90, 2.55 and -0.0003 mV, crossover 93.7 kHz, margin 72.8 deg<br>fs_cold: 108.8, -0.67 and -0.0001 mV, crossover 127.6 kHz, margin 71.2 deg |
| R3 offset terms | `review-r3`, `benches/offset.sp`, 30 samples | sigma of vos_mv with mismatch in cmp and integ only, then in every device | tt, cmp and integ only: sigma 0.45 mV, mean -0.01 mV, mean -/+ 3 sigma -1.36 to +1.33 mV<br>tt, every device: sigma 0.65 mV, mean -0.10 mV, mean -/+ 3 sigma -2.06 to +1.85 mV |
| R4 Z mirrors | `review-r4`, `tz_ac.sp`, `benches/ac.sp` | both mirror poles, peak_g10_db | ff_hot: PMOS mirror 54.3 MHz, NMOS mirror 86.5 MHz (at 88.5 uA per side), peak_g10_db 0.48 dB<br>fs_cold: peak_g10_db 0.00 dB<br>diodes.sp, five corners: NMOS diode 0.82 (ff_hot) to 1.00 V (ss_cold), PMOS diode 0.87 to 1.09 V below VDD, Rinv 540 (ss_cold) to 716 ohm (ff_hot) |
| R5 obuf headroom | `review-r5`, `obuf_sweep.sp` | least Vds - Vdsat of each obuf MOS over OUT = REF -/+ 0.3 V | ss_cold: MP5S 207, MP5 1852, MN6 1894, MN6S 140, MN7 1059, MP8 1058 mV<br>sf_hot: MP5S 243, MP5 1738, MN6 1669, MN6S 285, MN7 1021, MP8 1024 mV |
| R6 gain switches | `review-r6`, `obuf_ac.sp`, `benches/gain.sp` | output pole, stage gain, err_pct, err50_pct | ss_cold: output pole 192 MHz, stage gain 0.953, err_pct +0.34%, err50_pct -0.38% |
| R7 overload | `review-r7`, `overrange.sp` | recovery_us at gains 10 and 100, without a hold | tt: gain 10 3.8 us (error peak 95.5 mV, VC - VM wound from -63 to +50 mV), gain 100 2.8 us (peak 10.7 mV)<br>ss_cold: gain 10 4.1 us (peak 74.3 mV), gain 100 2.7 us (peak 8.3 mV) |
| S1 power-up at gain 100 | `review-s1`, `powerup100.sp` | offset at 20 us and its final value, both absolute, with the raw offset clipping the output at first | tt: -0.048 mV at 20 us, within 0.15 mV of it at 10 us<br>sf_hot: -0.122 mV at 20 us, 5.6 mV at 10 us<br>fs_cold: -0.062 mV at 20 us |
| R8 supply current | `review-r8`, `benches/power.sp`, `idd.sp` | idd_ma from the transient, idd_op_ma at the operating point, split | sf_hot: 0.988 mA (2.96 mW) from both, split 0.65, fold 126 uA<br>fs_cold: 0.850 mA (3.06 mW) from both, split 0.13, fold 26 uA |

The run times on one core were 3 s (R1), 12 s (R2), 46 s (R3), 8 s (R4), 3 s (R5), 6 s (R6), 19 s (R7) and 6 s (R8).

## Against the plan

Most figures meet the plan, but three differ from what the plan assumed, and they should be read before the datasheet is written.

- Rinv is 610 to 670 ohm at the null (R1), against the plan's 450 ohm at most. The gain-10 bandwidth is still 42 MHz at ff_hot (R4), so nothing fails yet.
- The PMOS mirror pole is 54 MHz at ff_hot and the NMOS one 87 MHz (R4), against the plan's 150 MHz. The diode node alone has its pole at 53 MHz there, so the pole is set by the capacitance at DP. Peaking is still 0.48 dB. The bench puts no ibuf capacitance on DP and DN (the drains of M1 and M2 and the 20 fF wiring estimates), so the poles in the amplifier are somewhat lower still.
- The raw offsets are smaller than the review's 130 mV (-43 mV at sf_hot and +119 mV at fs_cold, R1), and recovery from overload takes about 4 us rather than 14 us (R7), because the servo crosses over at 94 to 128 kHz rather than near 40 kHz.

The supply current moves with the correction as R8 expects. At sf_hot it rises from 0.941 mA with no correction to 0.988 mA at the null (`range.sp`, `idd_raw_ma` and `idd_null_ma`).

## Not run

- R7 with the hold. posnull has no clip hold yet, so only the result without it is recorded.
- R5's func bench at ss_cold and sf_hot, R4's offset row and R2's servo bench at the other three corners. These are rows of the full sign-off (`signoff run signoff/posnull.toml`), which runs them at every corner, and are not repeated here.
- R6 at gains 10 and 50 runs at ss_cold only. The gain error at every corner is in the sign-off.
