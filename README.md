# posnull

posnull is a CMOS current-feedback amplifier for IHP SG13G2 with a continuous offset servo. It is a programmable-gain driver (10, 50 or 100) between an image sensor's column readout and its ADC. A complementary source-follower input buffer gives the amplifier its speed, and a slow servo removes the buffer's threshold offset: a comparison pair senses INP - INN, an integrator on a MIM capacitor holds the error, and a steering pair feeds it back as two currents into the buffer's level shifters until INN sits on INP. All devices are sg13_hv MOS, rppd resistors and MIM capacitors on a 3.0 to 3.6 V supply from -20 to 85 C.

```
                  +------------------------------ core ---------------------------------+
 INP ---+---------| ibuf  MP3 -> A -> MN1 --+-- INN          MN1 drain DP --> tz PMOS mirror --+
        |         |       MN4 -> B -> MP2 --+                MP2 drain DN --> tz NMOS mirror --+-- Z -- obuf -- OUT
        |         |       ^ ICP into A      ^ ICN out of B                                     |
        |         | integ  cap VC-VM, SEN reset, steering pair folded into A and B, cascoded   |
        +---------| cmp    PMOS pair on INP and INN into VC, one-sided hold from obuf's SH, SL  |
                  +-----------------------------------------------------------------------------+
 REF -- R1 1k -- INN -- 9k -- T9 -- 40k -- T49 -- 50k -- OUT      gsw (G10): T9 to OUT, gsw (G50): T49 to OUT
 bias: IBIAS reference, PB, NB, PCAS, NCAS and VM for every block
 zcomp: 7 kohm lead resistor from Z to 0.12 pF, and 0.25 pF more switched in by G10
 Z is also a pin, left open in single use (zpair sits there in the instrumentation amplifier)
```

## Results

The figures come from the sign-off run of CI (`make signoff`, which runs `signoff run` on signoff/posnull.toml, signoff/amplifier.toml and signoff/core.toml). posnull is drawn whole. The rows of signoff/posnull.toml simulate the whole amplifier extracted from its layout with capacitance only (build/gds/posnull.gds, extracted by signoff), and the rows of signoff/amplifier.toml the same drawing extracted with wire resistance as well (build/extracted/rc), each with the four isolated p-wells of the core and obuf added back as capacitors (a 'tool:' line in the pending list says why). Each row is judged at the five locked corners (tt, ss_cold, ff_hot, sf_hot, fs_cold), the offset row with 30 mismatch samples at each. The figure given is the worst over the corners.

| row | limit | result | worst corner | netlist | bench |
|---|---|---|---|---|---|
| offset, mean plus and minus 3 sigma | within 4 mV | +1.91 mV | ss_cold | whole amplifier, capacitance extraction | benches/offset.sp |
| gain_error at gain 10 | within 1.5 % | 0.37 % | sf_hot | whole amplifier, capacitance extraction | benches/gain.sp |
| bw_g10 | at least 20 MHz | 34.3 MHz | ss_cold | whole amplifier, capacitance extraction | benches/ac.sp |
| psrr_1k | at least 45 dB | 75.5 dB | sf_hot | whole amplifier, capacitance extraction | benches/psrr.sp |
| psrr_1m | at least 20 dB | 36.0 dB | ss_cold | whole amplifier, capacitance extraction | benches/psrr.sp |
| settle, offset at 20 us less its final value | within 1 mV | 0.010 mV | sf_hot | whole amplifier, capacitance extraction | benches/settle.sp |
| power at 3.3 V | at most 5 mW | 3.75 mW | tt | whole amplifier, capacitance extraction | benches/power.sp |
| bw_g100 (stretch) | at least 5 MHz | 5.41 MHz | ss_cold | whole amplifier, capacitance extraction | benches/ac.sp |
| noise_1m (stretch) | at most 15 nV/rtHz | 18.3 nV/rtHz, unmet | sf_hot | whole amplifier, capacitance extraction, .noise | benches/noise.sp |
| function_tt, gain of a 40 mV step | 9.5 to 10.5 | 10.03 | tt | whole amplifier, capacitance extraction | benches/func.sp |
| function, every corner | 9.5 to 10.5 | 10.04 | ss_cold | whole amplifier, capacitance extraction | benches/func.sp |
| stability_cfoa, peaking at gain 10 | at most 1 dB | 0.49 dB | ff_hot | whole amplifier, capacitance extraction | benches/ac.sp |
| stability_servo, phase margin | at least 60 deg | 67.2 deg | ss_cold | every block extracted from its own layout, the loop broken between the comparison pair and the integrator | benches/servo.sp |
| model_bw, model against transistors on gain-10 bandwidth | within 15 % | -9.1 % | sf_hot | whole amplifier, capacitance extraction, against the model built from the blocks extracted alone | model/bench.py |

The project adds rows of its own, judged the same way:

| row | limit | result | worst corner | bench |
|---|---|---|---|---|
| band_err_1m, gain at 1 MHz against 10, servo closed | within 1.5 % | -1.05 % | ss_cold | benches/band.sp |
| band_step_1us, 40 mV step 1 us after its edge against 20 us | within 1.5 % | -0.98 % | sf_hot | benches/band_step.sp |
| band_bw_cm, least gain-10 bandwidth at vdd/2 and vdd/2 -/+ 0.2 V | at least 20 MHz | 27.0 MHz | ss_cold | benches/band.sp |
| function_offset, offset of the function transient | within 1 mV | -0.17 mV | ff_hot | benches/func.sp |
| powerup100_offset, offset 20 us after power-up at gain 100 | within 1 mV | -0.20 mV | ff_hot | benches/powerup100.sp |
| overrange_recovery, back within 1 mV after 10 us beyond range | at most 2 us | 5.20 us, unmet | sf_hot | benches/overrange.sp |
| swing_high and swing_low, output range around REF | beyond +/- 0.3 V | +0.61 and -0.42 V | ss_cold | benches/swing.sp |
| core_offset (signoff/core.toml, extracted, SIGNOFF PASS), INN - INP of the core alone | within 1 mV | -0.10 mV | ff_hot | benches/core.sp |

Every row that is not met, and every part of the specification that is not built yet, stands in [signoff/pending](signoff/pending), which CI prints. The overload recovery misses its own 2 us at every corner (3.4 us at ss_cold to 5.2 us at sf_hot, whole amplifier extracted). The three attempts at it are in doc/failures.rst.

The same netlist runs with the servo on and off side by side in the func bench (same CI run, whole amplifier, capacitance extraction). The uncompensated amplifier shows the raw buffer offset and the followers' gain loss.

| corner | gain, servo on | offset, servo on | gain, servo off | offset, servo off |
|---|---|---|---|---|
| tt | 10.03 | -0.06 mV | 9.90 | 39.3 mV |
| ss_cold | 10.04 | 0.06 mV | 7.28 | 63.0 mV |
| ff_hot | 10.03 | -0.17 mV | 9.91 | 11.1 mV |
| sf_hot | 10.03 | -0.11 mV | 9.87 | -31.1 mV |
| fs_cold | 10.03 | -0.10 mV | 5.63 (clipped) | 105.7 mV |

The offset servo crosses over near 100 kHz, with 66 to 72 dB of loop gain at 10 Hz (benches/servo.sp, every block extracted from its own layout).

### On the resistance extraction

The wires of the feedback network carry its current, so they set the gain as much as its resistors do. signoff/amplifier.toml judges the whole amplifier extracted with wire resistance at tt, ss_cold, ff_hot and sf_hot (same CI run, SIGNOFF PASS, with the REF fault caught by ref_path_ohm), from decks with one amplifier each, because operating points on that netlist converge slowly. The gain, bandwidth, peaking and in-band rows repeat rows of the specification and our own, and the offset and range rows show what the wires' drops do to the bias. The path rows come from `layout/paths.py`, a nodal solve of that extraction: each path stops at the rppd unit's Metal1, and each switch finger's channel takes its share of 50 ohm by width.

| row | limit | result | worst corner | bench |
|---|---|---|---|---|
| amplifier_gain_error, the specification's gain_error | within 1.5 % | +0.44 % | sf_hot | benches/gain_rc.sp |
| amplifier_gain_error_g50, at gain 50 | within 1.5 % | -0.31 % | ss_cold | benches/gain_rc.sp |
| amplifier_bw_g10 | at least 20 MHz | 38.1 MHz | sf_hot | benches/ac_rc.sp |
| amplifier_peak_g10, the specification's stability_cfoa | at most 1 dB | 0.75 dB | ff_hot | benches/ac_rc.sp |
| amplifier_bw_g100 (stretch) | at least 5 MHz | 5.21 MHz | ss_cold | benches/ac_rc.sp |
| amplifier_offset, no mismatch | within 1 mV | -0.29 mV | ff_hot | benches/offset.sp |
| amplifier_band_err_1m, gain at 1 MHz against 10 | within 1.5 % | -1.06 % | ss_cold | benches/ac_rc.sp |
| amplifier_swing_high and _low, output range around REF | beyond +/- 0.3 V | +0.60 and -0.41 V | ss_cold | benches/swing.sp |
| ref_path_ohm, REF pin to R1 | at most 1 ohm | 0.51 ohm | every corner | layout/paths.py |
| inn_path_ohm, followers to the R1/R2 node | at most 10 ohm | 0.97 ohm | every corner | layout/paths.py |
| r2_path_g10_ohm, OUT's branch through the G10 switch to T9, beyond Ron | at most 9 ohm | 2.27 ohm | every corner | layout/paths.py |
| r2_path_g50_ohm, the same through the G50 switch to T49 | at most 49 ohm | 2.30 ohm | every corner | layout/paths.py |

The same figures at tt on both extractions (same CI run; benches/gain.sp and benches/ac.sp of signoff/posnull.toml on the capacitance extraction, benches/gain_rc.sp and benches/ac_rc.sp on the one with resistance):

| figure at tt | capacitance only | with wire resistance |
|---|---|---|
| gain at 10 | 10.028 | 10.036 |
| gain at 50 | 49.88 | 49.92 |
| bw_g10 | 45.5 MHz | 47.0 MHz |
| bw_g100 | 6.47 MHz | 6.28 MHz |

At ss_cold bw_g100 is 5.21 MHz on the resistance extraction (amplifier_bw_g100, benches/ac_rc.sp). The gain-10 bandwidth comes out higher with wire resistance than without, and the cause is not found. At ss_cold (benches/ac_rc.sp by `signoff sim` on scratch copies of the netlist) it was 39.1 MHz with every wire resistor, 38.2 MHz with the supply wires shorted, and 34.4 MHz on the capacitance extraction with its rppd units set for a post-layout netlist as in the other, and no single group of nets (the core's, the other blocks', the top level's) accounted for the difference. That extraction also puts 47 to 89 ohm between the supply pins and the devices' sources, and the supply current at ss_cold is 1.08 mA on it, 1.21 mA with the supply wires shorted, and 1.15 mA on the capacitance extraction (one operating point each, pending list, `supply_rails`). The first drawing, with 93 ohm from REF to R1, gave 9.41 at gain 10 (-5.87 %) and 45.93 at gain 50 (-8.14 %) at tt on its resistance extraction (benches/gain_rc.sp by `signoff sim` on a scratch checkout of that drawing, doc/failures.rst).

The instrumentation amplifier joins the two REF pins, so both REF paths lie in its 2 kohm gain resistor. Its rows stay on the capacitance extraction, and by hand a REF path r shifts its gain by -(G - 1)/G times r/1 kohm: with r = 0.51 ohm that is -0.046 % at gain 10 and -0.050 % at gains 50 and 100.

### Instrumentation amplifier rows

Own rows of the instrumentation amplifier (doc/inamp.rst), from the same CI sign-off run, with both amplifiers extracted whole. The offset and rejection rows take 30 mismatch samples at each corner.

| row | limit | result | worst corner | bench |
|---|---|---|---|---|
| inamp_offset, mean plus and minus 3 sigma | within 4 mV | -2.57 to +2.19 mV | ss_cold | benches/inamp_match.sp |
| inamp_cmrr_1k, least sample | at least 60 dB | 91.1 dB | fs_cold | benches/inamp_match.sp |
| inamp_cmrr_1m, least sample | at least 40 dB | 63.6 dB | ss_cold | benches/inamp_match.sp |
| inamp_gain_error at gain 10 | within 1.5 % | 0.37 % | sf_hot | benches/inamp.sp |
| inamp_band_err_1m, gain 10 at 1 MHz against its DC gain | within 1.5 % | -1.49 % | ss_cold | benches/inamp.sp |
| inamp_bw, gain 10 | at least 10 MHz | 12.9 MHz | ss_cold | benches/inamp.sp |
| inamp_bw_g50 | at least 2 MHz | 3.20 MHz | sf_hot | benches/inamp.sp |
| inamp_bw_g100 | at least 1 MHz | 1.60 MHz | sf_hot | benches/inamp.sp |
| inamp_cm_peak_g10, _g50, _g100 | at most 1 dB | 0.10, 0.00, 0.00 dB | ff_hot | benches/inamp.sp |
| inamp_cm_step, 40 mV common-mode step | at most 10 % | 6.7 % | ff_hot | benches/inamp_step.sp |
| inamp_cm_low and inamp_cm_high, input common-mode range around vdd/2 | beyond +/- 0.2 V | -0.33 and +0.26 V | ss_cold | benches/inamp_range.sp |

signoff notes that every inamp bench reaches its operating point only through ngspice's transient fallback. The decks ask for it (a 100 us transient), because Newton iteration fails with the REF pins joined and the servo closed, and a 400 us transient moves the offset by less than 2 uV.

### Ranges

The output range is where the incremental gain at gain 10 stays within 1 % of 10 with the servo closed (benches/swing.sp, REF at vdd/2). At gains 50 and 100 the output range is narrower than at gain 10, because the larger R2 takes the incremental gain out of 1 % sooner, so the gain-10 range divided by G overstates the input range there. The output window does not move with REF, so a REF away from vdd/2 shortens the range on the side that it moves toward. The common-mode columns give the gain-10 bandwidth with REF and INP together at vdd/2 - 0.2 V, vdd/2 and vdd/2 + 0.2 V (benches/band.sp).

| corner | output range around REF | input range at gain 10 | bandwidth at vdd/2 - 0.2, vdd/2, vdd/2 + 0.2 V |
|---|---|---|---|
| tt | -0.64 to +0.83 V | -63.5 to +83.0 mV | 38.6, 38.6, 38.3 MHz |
| ss_cold | -0.42 to +0.61 V | -42.1 to +61.3 mV | 29.0, 29.2, 27.0 MHz |
| ff_hot | -0.87 to +1.04 V | -86.4 to +104.1 mV | 43.2, 43.2, 43.1 MHz |
| sf_hot | -0.56 to +0.64 V | -56.2 to +63.9 mV | 30.6, 30.6, 29.4 MHz |
| fs_cold | -0.72 to +0.99 V | -72.4 to +99.1 mV | 45.2, 45.4, 45.4 MHz |

The common-mode range reached is vdd/2 -/+ 0.2 V at every corner, with at least 27.0 MHz of bandwidth (whole amplifier extracted with capacitance only). Outside the output range a one-sided hold keeps the servo from winding up in the direction that the clip would push it (see doc/design_review.rst, second review).

### Layout

Every block is drawn by its own KLayout script in layout/ (core, bias, tz, zcomp, obuf, gsw, rnet, zpair and integ alone), which places the kit's PCells in rows and draws straight wires, and layout/posnull.py places them as one block, posnull. The core and rnet sit in a left column turned to face a routing channel, and tz, zcomp, obuf and the two gain switches in a right column, so that Z is one short trunk at the right of the channel. A ring of substrate ties on VSS surrounds the block. posnull is 272.9 um x 290.9 um (79,372 um2), over the plan's target of 50,000 um2 (pending list). signoff/amplifier.toml finds no DRC error in posnull or in any block drawn on its own (bias, tz, zcomp, zpair, obuf, gsw, rnet and integ) and matches each to its sheet, and signoff/core.toml does the same for the core. Our own measurement of two kit rules on the whole block (`make kit-rules`, layout/kit_rules.py) gives at most 11.3 um from any N+ area to its substrate or well tie (LU.b allows 20 um) and no wide-metal spacing below the kit's values.

The nets that carry the feedback network's current stay out of the channel. rnet sits at the outer end of the left column with R1 beside the REF pin, a Metal2 pin on the left edge that R1's pad reaches through a Metal1 plate under a full Via1 array. INN runs on TopMetal1 from rnet's R1/R2 node to a bus over the core's followers, whose every source strip climbs to it through via arrays. T9 and T49 run on TopMetal2 from rnet's taps to TopMetal1 plates on the gain switches, which are drawn with A and B on Metal2 to Metal5 bands over each half of every finger. The switches' other side drops onto a 1 um OUT trunk, and the OUT pin leaves that trunk below the switches, where no current flows, so the pin reads OUT at the switch that is on. layout/stacks.py draws every via array at the kit's array spacing.

`make wiring` (layout/wiring.py and layout/paths.py, run by CI after the sign-off; the tables are from the CI run of this landing) prints the extracted capacitance of the three nets that set the bandwidth, against the same nets in the blocks extracted alone, and the resistance of the feedback network's paths. The capacitances come from the capacitance extraction, the resistances from the extraction with wire resistance, and the isolated p-wells of the core and of obuf are included as capacitors (layout/add_wells.py).

| net | whole amplifier, capacitance extraction | in the blocks alone | wiring beyond | budget |
|---|---|---|---|---|
| Z | 82.2 fF | 61.8 fF (tz, zcomp, obuf) | 20.4 fF | at most 50 fF |
| INN | 413.5 fF | 404.1 fF (core) | 9.4 fF | at most 100 fF |
| OUT | 309.0 fF | 91.6 fF (both gain switches) | 217.4, of which obuf's own output and its well are 160 fF | at most 300 fF |

| path | typical | budget | at most, high-resistance wires at 85 C |
|---|---|---|---|
| REF pin to R1's Metal1 | 0.51 ohm | 1 ohm | 1.36 ohm |
| followers' sources to R1's Metal1 at the R1/R2 node | 0.97 ohm | 10 ohm | 2.61 ohm |
| OUT's branch through the G10 switch to T9's unit, beyond Ron | 2.27 ohm | 9 ohm | 6.08 ohm |
| OUT's branch through the G50 switch to T49's unit, beyond Ron | 2.30 ohm | 49 ohm | 6.17 ohm |

The last column takes the kit's high-resistance wire variant (20 ohm a cut against 9, 0.103 ohm/sq against 0.088) at 85 C (0.353 %/K) for a path made only of cuts, 2.7 times the typical figure. The rppd units hold their own heads: the kit's model leaves rqrc/w (2.25 ohm for a 2 um unit) of each head to the extraction, and layout/paths.py takes that much off a path that ends on a unit.

![posnull layout](doc/posnull_layout.png)

The core alone is 147 um x 178 um (26,100 um2), and signoff/core.toml signs it off with one row of its own (core_offset). Its followers reach the INN bus's landing through 0.22 ohm on the core's own resistance extraction (`layout/paths.py --block core`, a scratch extraction of this landing's core).

![core layout](doc/core_layout.png)

## Model

model/posnull_model.py describes posnull as a current-feedback loop: the closed-loop gain is G T / (T + R2 + G Zinn) with T = A K Zt, where Zt is Rt in parallel with the lead resistor and Cz at Z, plus the buffer's gain and the servo around it. The model bench (`python3 model/bench.py`, a signoff command bench) simulates the blocks at each corner, each extracted from its own layout, reads Rinv, the buffer gain with the servo open and closed, Rt, Cz for each gain setting, A, the mirror ratio and poles, the servo crossover and the noise densities, and compares the model's gain-10 bandwidth with the AC of the whole amplifier extracted in the same run (row model_bw). It also prints the model's gain against bandwidth, DC gain error, residual offset, settling and noise (model/README.md).

## Instrumentation amplifier

spice/inamp.spice joins the REF pins of two posnull amplifiers, so the two R1 resistors form a 2 kohm gain resistor, the differential gain is G and the common mode passes at unity, for a differential ADC. In common mode no current flows in R1, so each loop crosses over about 1.5 times higher than in a single posnull (review F7). Each amplifier's Z pin therefore carries zpair, 10 kohm in series with 0.35 pF, which holds the common-mode peaking under 1 dB and a common-mode step under 10 % overshoot at every corner and gain, at the cost of differential bandwidth (at least 10 MHz at gain 10, an own row). A single posnull leaves Z open and keeps all of its own margins. The rows, the networks that were tried and the results are in doc/inamp.rst.

## Pins

| pin | function |
|---|---|
| VDD, VSS | supply, 3.0 to 3.6 V |
| INP | signal input, gates only. Drive it from at most 1 kohm, as every testbench does. A source of several kohm peaks the gain-10 response past 1 dB at the fast corners (whole amplifier extracted with capacitance only, design review row D1; no testbench here covers it). |
| REF | foot of R1; the output is referred to it and R1's current flows in it, so it needs a low-impedance source |
| OUT | output, for a 2 pF load |
| IBIAS | bias current, 20 uA into the pin |
| G10, G50 | gain select at CMOS levels: G10 high gives 10, else G50 high gives 50, else 100 |
| SEN | servo enable: high closes the offset loop, low shorts the integrating capacitor (no correction); a rising edge restarts from a discharged integrator |
| Z | compensation node, for the instrumentation amplifier's zpair network; leave it open in single use, with at most 100 fF of wiring, because any load on it is part of the loop |

REF is a Metal2 pin as tall as R1's plate, so that the REF source's wire can land on it wide, and every other pin is a Metal4 pin. All are on the block's edge. The positions are measured up from the bottom edge of the 291 um high block to the pin's centre (build/gds/posnull_pins.txt, written by layout/posnull.py).

| pin | edge | position | width |
|---|---|---|---|
| SEN | left | 8.3 um | 0.3 um |
| G50 | left | 9.2 um | 0.3 um |
| G10 | left | 10.1 um | 0.3 um |
| IBIAS | left | 11.0 um | 0.3 um |
| VSS | left | 12.7 um | 2 um |
| VDD | left | 15.3 um | 2 um |
| REF | left | 61.6 um | 4.8 um |
| OUT | right | 6.1 um | 1 um |
| INP | right | 7.4 um | 0.3 um |
| Z | right | 125.6 um | 0.3 um |

No pin state opens the feedback loop.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind and then run:

```
make signoff    # netlists the sheets, draws and extracts every block, then signoff run on every configuration in signoff/
make test       # the project's own tests (pytest)
```

Both start with `make setup`, which installs the Debian and PyPI packages the project uses (patch, rsync, pytest, numpy, scipy, matplotlib). The EDA tools come with the machine: ngspice, xschem, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. posnull needs `signoff`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list.

CI (`.ci/run`) runs `make setup`, `make signoff`, `make wiring`, `make datasheet` and `make test` in a fresh clone. `make signoff` first draws every block and posnull whole, and extracts them (`make layouts`: the GDS files, their LVS netlists and the extracted netlists with the isolated wells added back, all in build/, and posnull once more with wire resistance, in build/extracted/rc, by `make wire-extraction`). `make wiring` prints the wiring capacitance of Z, INN and OUT and the resistance of the feedback network's paths from those extractions. `make datasheet` regenerates doc/datasheet_table.rst and the plots in doc/plots/ from the sign-off run (doc/plots.py). The whole CI run of this landing took 1706 s (28 minutes) on this machine's 8 cores, most of it the sign-off of signoff/posnull.toml (its rows took 1136 s): the instrumentation amplifier's transients, the 150 samples each of the offset and inamp_match benches and the overload transient, all on the whole amplifier extracted. The rows of signoff/amplifier.toml on the extraction with wire resistance took 216 s. The AC, DC-sweep and transient benches save only the nodes they measure.

While designing, `make sim BENCH=offset CORNER=ss_cold` runs one bench at one corner. `make checks` runs two one-off checks of the kit's models (junction capacitance at the operating point, rppd thermal noise). `make review` runs the design-review rows of review/review.toml and review/review_r3.toml, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (review/crossings.toml). Both copy signoff's table to review/results/ and are summarised in review/README.md and doc/design_review.rst. At the crossings every row holds except the plan's Z-mirror pole budget, which is on the pending list.

The model checks gave, at tt on the sheets (`make checks`): drain junction capacitance of 12.1 fF for M1 (ad = 15.2 um2) and 29.8 fF for M2 (ad = 38 um2), so the kit computes the junction areas, and 4.09 nV/rtHz from one 1 kohm rppd unit, 1.003 times 4kTR, so rppd makes thermal noise.

## Files

| path | contents |
|---|---|
| cells/*.sch, *.sym | leaf cells as xschem sheets: bias, ibuf, tz, zcomp, zpair, obuf, cmp, integ, gsw |
| cells/rnet.py, rnet.spice | feedback network, 100 rppd units typed out by the script |
| spice/core.spice, posnull.spice | hand-written levels above the leaves |
| layout/ | one KLayout script a block (core.py, bias.py, tz.py, zcomp.py, obuf.py, gsw.py, rnet.py, zpair.py, integ.py, with the row engine rows.py and the via arrays stacks.py that they share), the assembly posnull.py, the LVS netlist and wells scripts, the wiring measurements (wiring.py for capacitance, paths.py for the feedback paths' resistance), the kit-rule measurement and the layout pictures |
| benches/ | ngspice decks, one per bench; gain_rc.sp and ac_rc.sp hold one amplifier each, for the extraction with wire resistance |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the benches' measurements (against behavioural stand-ins in tests/cases), of the rnet script, the mismatch freezer, the kit-rule measurement, the wiring and path measurements and the layout netlist scripts; tests/faults holds the planted faults (a mirror gate label in tz, the switched Cz drawn at twice its side in zcomp, a well tie in the core's layout, and REF drawn at signal width in posnull's); tests/test_model.py and tests/test_plots.py test the model and the datasheet script |
| review/ | design-review and crossing configurations, their decks and their recorded tables |
| doc/ | the datasheet (datasheet.rst, its generated table and plots, plots.py), design review table, the design failures met, the layout pictures of the core and of posnull |
| model/ | the behavioural model (posnull_model.py) and the model bench that builds it from block decks at each corner (bench.py) |
| spice/inamp.spice, benches/inamp*.sp | the instrumentation amplifier and its benches (doc/inamp.rst) |
