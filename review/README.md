# Design-review and crossing runs

The design review of posnull found failing cases R1 to R8, and its second part added the power-up case S1. Each fix needs a simulation that shows it holds, and the specification also asks for each block's shortest bench at the crossings of its ranges. Both sets are rows of signoff configurations in this folder, run by `signoff run` like the sign-off itself, so signoff runs the decks, fails a run on any ngspice error and computes the mismatch statistics. They are kept out of CI because the sign-off already holds the locked rows, and they are run with make from the project root:

    make review       # review.toml and review_r3.toml, about 2 minutes
    make crossings    # crossings.toml, about 1 minute

Both targets use two cores (`REVIEW_JOBS=2`). Every figure comes from the schematic netlists in `build/netlist/` (with the estimated wire loads) and `cells/rnet.spice`. No layout is simulated.

## Results

Each run copies signoff's own records from `build/signoff/NAME/` to `results/`, whatever the verdict:

| file | contents |
|---|---|
| `NAME.md` | signoff's table (`spec/table.md`), one line per row with its limit, worst figure and corner |
| `NAME.csv` | signoff's `spec/values.csv`, the figure of every row at every corner |
| `NAME.json` | signoff's `report.json`, with the verdict, every check item and the sha256 of every input netlist and deck |
| `NAME.txt` | what signoff printed, ending in its verdict |

make exits with signoff's status, so a missed row fails the target, and it also fails when one of these files is missing. The files hold the last run on the netlists of the time, so rerun both targets after any change to the cells.

## Configurations

| file | name | corners | rows |
|---|---|---|---|
| `amplifier.toml` | (included) | | kind, kit, cells, simulator options and every deck below |
| `review.toml` | review | the five corners of the specification | R1 to R8 and S1, R3 with mismatch in every device |
| `review_r3.toml` | review_r3 | tt | R3 with mismatch in cmp and integ only |
| `crossings.toml` | crossings | the five crossings below | the shortest bench of each block |

signoff's lock check compares our copies with the locked files, and it would require a configuration to include a locked limits file only if one carried the configuration's name. None does, so the lock passes and notes that the limits are the configuration's own. We do not include `signoff/posnull.limits.toml` here, because its rows would come along with its corners, and the rows whose benches these configurations lack fail (model_bw has no bench at all yet). `--only spec` would not help, since those are spec rows too. The five corners are therefore typed out in `review.toml`, with the same names and settings as the locked ones.

For R3 make writes copies of the netlists into `build/review/netlist/`. `freeze_mismatch.py` adds `mm_ok=0` to every MOS and resistor of bias, ibuf, tz, obuf, gsw and rnet, cmp and integ are copied unchanged, and `review_r3.toml` points its `[vars]` at the copies. The capacitors keep their mismatch, which cannot move a DC offset.

## Review rows

A bound comes from the specification where it has one, else from the plan's budget. Where neither gives a figure, the bound is loose and only shows that the deck ran and came back with a sane value. Each row's `about` names its finding.

| finding | deck | corners | rows and bounds |
|---|---|---|---|
| R1 servo range | `range.sp` | sf_hot, fs_cold | null inside the sweep, and Rinv at the null at most 450 ohm (plan) |
| R2 settling | `benches/settle.sp`, `benches/servo.sp` | sf_hot and fs_cold, servo at every corner | offset at 20 us within 1 mV of its final value, crossover at least 55 kHz (plan), phase margin at least 60 deg |
| R3 offset terms | `benches/offset.sp`, 30 samples | tt | sigma at most 0.6 mV in cmp and integ only and 0.95 mV in every device (plan), mean -/+ 3 sigma within 4 mV |
| R4 Z mirrors | `tz_ac.sp`, `benches/ac.sp`, `diodes.sp` | ff_hot, peaking also at fs_cold, diodes at every corner | both mirror poles at least 150 MHz (plan), peaking at most 1 dB, both diodes below 1.2 V (plan) |
| R5 obuf headroom | `obuf_sweep.sp`, `benches/func.sp` | ss_cold, sf_hot | Vds - Vdsat of every obuf MOS above 0 over OUT = REF -/+ 0.3 V, function gain 9.5 to 10.5 |
| R6 gain switches | `obuf_ac.sp`, `benches/gain.sp` | ss_cold | output pole at least 120 MHz and stage gain at least 0.95 (plan), gain error within 1.5 % at gain 10 and within 5 % at gain 50 (loose) |
| R7 overload | `benches/overrange.sp` | tt, ss_cold | recovery within 1 mV at most 2 us, worst of gains 10 and 100 in both directions, with the one-sided hold (the project's own row) |
| R8 supply current | `benches/power.sp`, `idd.sp` | sf_hot, fs_cold | power from the transient and at the operating point at most 5 mW |
| S1 power-up at gain 100 | `benches/powerup100.sp` | tt, sf_hot, fs_cold | absolute offset at 20 us within 1 mV, with the one-sided hold |
| F1, F2 headroom | `headroom.sp` | ss_cold at vdd/2 + cm, cm = -0.2, 0, +0.2 V | least Vds - Vdsat of the devices on A, B, the steering outputs and the mirror diodes above 0 |

## Crossing rows

The crossings take the locked extremes and move one thing at a time. The passive crossings keep the supply and temperature of ss_cold and ff_hot and swap the resistor, capacitor and HBT corners.

| corner | process | supply | temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_3v0 | ss | 3.0 V | -20 C | wcs |
| ss_cold_3v6 | ss | 3.6 V | -20 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| ss_bcs | ss | 3.0 V | -20 C | bcs |
| ff_wcs | ff | 3.6 V | 85 C | wcs |

Every row runs at all five, with nominal devices:

| block | deck | rows and bounds |
|---|---|---|
| whole amplifier | `benches/func.sp` | gain of a 40 mV step 9.5 to 10.5, offset before the step within 4 mV |
| offset | `benches/offset.sp` | offset at the operating point within 4 mV |
| closed loop | `benches/ac.sp` | gain-10 bandwidth at least 20 MHz, peaking at most 1 dB |
| servo | `benches/servo.sp`, `range.sp` | phase margin at least 60 deg, crossover at least 55 kHz (plan), null inside the range |
| obuf | `obuf_sweep.sp` | Vds - Vdsat of every obuf MOS above 0 |
| tz | `tz_ac.sp` | both mirror poles at least 150 MHz (plan) |
| bias | `bias_op.sp` | supply current at most 80 uA (plan), each branch within 20 % of its 20 or 10 uA (loose) |

The limits of the specification are those of the locked rows (function, offset, bw_g10, stability_cfoa, stability_servo), with the same minimum and maximum.

## Decks

| deck | what it simulates |
|---|---|
| `range.sp` | The amplifier at gain 10 built from its cells as in `benches/servo.sp`, with VC driven from VM and swept from -0.6 V to +0.6 V in 5 mV steps. The comparison pair drives only its own output. Prints INN - INP at the ends and at no correction, the VC - VM that nulls it, the steering split (share of the 200 uA tail in MS1, the ICP side) and Rinv. |
| `tz_ac.sp` | Two tz cells with the real bias cell and Z held at vdd/2, one with an AC current out of DP and one into DN. The DC currents are copied from M1 and M2 of a full amplifier in the same deck. A pole is the -3 dB frequency of the current into Z. |
| `obuf_sweep.sp` | obuf with the bias cell, Z swept over vdd/2 -/+ 1.2 V, and OUT loaded by 2 pF, rnet to REF at vdd/2 and both gsw cells (G10 on). |
| `obuf_ac.sp` | The same output stage at the Z that puts OUT on REF (found by a DC sweep), then AC from Z to OUT. |
| `idd.sp` | The amplifier at its operating point, gain 10, loop closed, built from its cells with ammeters in the ICP and ICN lines, so that the fold current is read at integ's ports. |
| `diodes.sp` | The same operating point, printing the M1 and M2 currents, Rinv from their gm and the voltages of the two mirror diodes. |
| `headroom.sp` | The amplifier at gain 10 with the servo closed and REF and INP at vdd/2 + cm, printing nodes A, B, DP and DN, and Vds - Vdsat and gds/gm of the followers, the steering outputs and their cascodes, the steering tail and the mirror diodes. |
| `bias_op.sp` | The bias cell alone from 20 uA, printing its supply current, the currents into the PB, NCAS, PCAS and VM diodes and the voltages of those lines. |

In `obuf_sweep.sp` and `obuf_ac.sp` INN is left to the network. In the amplifier INN follows REF + (OUT - REF)/10 at gain 10, so the open string draws exactly the same current from OUT.

Rinv is taken as 1/(gm1 + gm2), the model's gm of M1 and M2 in ibuf, whose bulks sit on INN. This was checked once against an AC current into INN at sf_hot with OUT held by a large capacitor and the current into rnet subtracted (674 ohm against 667 ohm from gm).

The saturation margin is the PSP model's own `vsat`, which is Vds - Vdsat, positive in saturation for either polarity. The figure is the least value over the points where OUT lies within REF -/+ 0.3 V, and the deck reports an error when the sweep does not reach that window.

## Not run

- The crossings with mismatch. Each crossing runs the nominal devices once, and the 30-sample offset spread stays with the sign-off's five corners.
- The tables in review/results/ were recorded before the isolbox sizes of XD1 and XD4 in ibuf were brought to the drawn wells (15.84 um x 16.4 um and 37.92 um x 16.4 um, from 8 um x 24 um and 20 um x 24 um). The sign-off simulates the drawn wells.
