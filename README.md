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

The figures come from the sign-off run of CI (`make signoff`, which runs `signoff run` on signoff/posnull.toml, signoff/amplifier.toml and signoff/core.toml). posnull is drawn whole, and every row simulates the whole amplifier extracted from its layout (build/gds/posnull.gds, extracted by signoff), with the four isolated p-wells of the core and obuf added back as capacitors (a 'tool:' line in the pending list says why). Each row is judged at the five locked corners (tt, ss_cold, ff_hot, sf_hot, fs_cold), the offset row with 30 mismatch samples at each. The figure given is the worst over the corners.

| row | limit | result | worst corner | netlist | bench |
|---|---|---|---|---|---|
| offset, mean plus and minus 3 sigma | within 4 mV | -2.34 mV | ss_cold | whole amplifier extracted | benches/offset.sp |
| gain_error at gain 10 | within 1.5 % | 0.37 % | sf_hot | whole amplifier extracted | benches/gain.sp |
| bw_g10 | at least 20 MHz | 32.6 MHz | ss_cold | whole amplifier extracted | benches/ac.sp |
| psrr_1k | at least 45 dB | 75.5 dB | sf_hot | whole amplifier extracted | benches/psrr.sp |
| psrr_1m | at least 20 dB | 36.0 dB | ss_cold | whole amplifier extracted | benches/psrr.sp |
| settle, offset at 20 us less its final value | within 1 mV | 0.010 mV | sf_hot | whole amplifier extracted | benches/settle.sp |
| power at 3.3 V | at most 5 mW | 3.75 mW | tt | whole amplifier extracted | benches/power.sp |
| bw_g100 (stretch) | at least 5 MHz | 5.45 MHz | ss_cold | whole amplifier extracted | benches/ac.sp |
| noise_1m (stretch) | at most 15 nV/rtHz | 18.3 nV/rtHz, unmet | sf_hot | whole amplifier extracted, .noise | benches/noise.sp |
| function_tt, gain of a 40 mV step | 9.5 to 10.5 | 10.03 | tt | whole amplifier extracted | benches/func.sp |
| function, every corner | 9.5 to 10.5 | 10.04 | ss_cold | whole amplifier extracted | benches/func.sp |
| stability_cfoa, peaking at gain 10 | at most 1 dB | 0.40 dB | ff_hot | whole amplifier extracted | benches/ac.sp |
| stability_servo, phase margin | at least 60 deg | 67.2 deg | ss_cold | every block extracted from its own layout, the loop broken between the comparison pair and the integrator | benches/servo.sp |
| model_bw, model against transistors on gain-10 bandwidth | within 15 % | -6.0 % | sf_hot | whole amplifier extracted, against the model built from the blocks extracted alone | model/bench.py |

The project adds rows of its own, judged the same way:

| row | limit | result | worst corner | bench |
|---|---|---|---|---|
| band_err_1m, gain at 1 MHz against 10, servo closed | within 1.5 % | -1.05 % | ss_cold | benches/band.sp |
| band_step_1us, 40 mV step 1 us after its edge against 20 us | within 1.5 % | -0.98 % | sf_hot | benches/band_step.sp |
| band_bw_cm, least gain-10 bandwidth at vdd/2 and vdd/2 -/+ 0.2 V | at least 20 MHz | 26.9 MHz | ss_cold | benches/band.sp |
| function_offset, offset of the function transient | within 1 mV | -0.17 mV | ff_hot | benches/func.sp |
| powerup100_offset, offset 20 us after power-up at gain 100 | within 1 mV | -0.20 mV | ff_hot | benches/powerup100.sp |
| overrange_recovery, back within 1 mV after 10 us beyond range | at most 2 us | 5.20 us, unmet | sf_hot | benches/overrange.sp |
| swing_high and swing_low, output range around REF | beyond +/- 0.3 V | +0.61 and -0.42 V | ss_cold | benches/swing.sp |
| core_offset (signoff/core.toml, extracted, SIGNOFF PASS), INN - INP of the core alone | within 1 mV | -0.10 mV | ff_hot | benches/core.sp |
| amplifier_bw_g10 (signoff/amplifier.toml, whole amplifier extracted, SIGNOFF PASS, at tt, ss_cold and ff_hot) | at least 20 MHz | 32.6 MHz | ss_cold | benches/ac.sp |

Every row that is not met, and every part of the specification that is not built yet, stands in [signoff/pending](signoff/pending), which CI prints. The overload recovery misses its own 2 us at every corner (3.4 us at ss_cold to 5.2 us at sf_hot, whole amplifier extracted). The three attempts at it are in doc/failures.rst.

The same netlist runs with the servo on and off side by side in the func bench (same CI run, whole amplifier extracted). The uncompensated amplifier shows the raw buffer offset and the followers' gain loss.

| corner | gain, servo on | offset, servo on | gain, servo off | offset, servo off |
|---|---|---|---|---|
| tt | 10.03 | -0.06 mV | 9.90 | 39.3 mV |
| ss_cold | 10.04 | 0.06 mV | 7.28 | 63.0 mV |
| ff_hot | 10.03 | -0.17 mV | 9.91 | 11.1 mV |
| sf_hot | 10.03 | -0.11 mV | 9.87 | -31.1 mV |
| fs_cold | 10.03 | -0.10 mV | 5.63 (clipped) | 105.7 mV |

The offset servo crosses over between 96 kHz (sf_hot) and 150 kHz (fs_cold) with 66 to 72 dB of loop gain at 10 Hz (benches/servo.sp, every block extracted from its own layout).

### Instrumentation amplifier rows

Own rows of the instrumentation amplifier (doc/inamp.rst), from the same CI sign-off run, with both amplifiers extracted whole. The offset and rejection rows take 30 mismatch samples at each corner.

| row | limit | result | worst corner | bench |
|---|---|---|---|---|
| inamp_offset, mean plus and minus 3 sigma | within 4 mV | -3.43 to +2.79 mV | ss_cold | benches/inamp_match.sp |
| inamp_cmrr_1k, least sample | at least 60 dB | 89.5 dB | sf_hot | benches/inamp_match.sp |
| inamp_cmrr_1m, least sample | at least 40 dB | 62.5 dB | ss_cold | benches/inamp_match.sp |
| inamp_gain_error at gain 10 | within 1.5 % | 0.37 % | sf_hot | benches/inamp.sp |
| inamp_band_err_1m, gain 10 at 1 MHz against its DC gain | within 1.5 % | -1.49 % | ss_cold | benches/inamp.sp |
| inamp_bw, gain 10 | at least 10 MHz | 12.8 MHz | ss_cold | benches/inamp.sp |
| inamp_bw_g50 | at least 2 MHz | 3.20 MHz | sf_hot | benches/inamp.sp |
| inamp_bw_g100 | at least 1 MHz | 1.61 MHz | sf_hot | benches/inamp.sp |
| inamp_cm_peak_g10, _g50, _g100 | at most 1 dB | 0.05, 0.00, 0.00 dB | ff_hot | benches/inamp.sp |
| inamp_cm_step, 40 mV common-mode step | at most 10 % | 6.0 % | ff_hot | benches/inamp_step.sp |
| inamp_cm_low and inamp_cm_high, input common-mode range around vdd/2 | beyond +/- 0.2 V | -0.33 and +0.26 V | ss_cold | benches/inamp_range.sp |

signoff notes that every inamp bench reaches its operating point only through ngspice's transient fallback. The decks ask for it (a 100 us transient), because Newton iteration fails with the REF pins joined and the servo closed, and a 400 us transient moves the offset by less than 2 uV.

### Ranges

The output range is where the incremental gain at gain 10 stays within 1 % of 10 with the servo closed (benches/swing.sp, REF at vdd/2). The input range at gain G is taken as the output range divided by G, so at gain 100 it is a tenth of the gain-10 figure below. The common-mode columns give the gain-10 bandwidth with REF and INP together at vdd/2 - 0.2 V, vdd/2 and vdd/2 + 0.2 V (benches/band.sp).

| corner | output range around REF | input range at gain 10 | input range at gain 50 | bandwidth at vdd/2 - 0.2, vdd/2, vdd/2 + 0.2 V |
|---|---|---|---|---|
| tt | -0.64 to +0.83 V | -63.5 to +83.0 mV | -12.7 to +16.6 mV | 38.3, 38.3, 38.0 MHz |
| ss_cold | -0.42 to +0.61 V | -42.1 to +61.3 mV | -8.4 to +12.3 mV | 28.8, 29.0, 26.9 MHz |
| ff_hot | -0.87 to +1.04 V | -86.4 to +104.1 mV | -17.3 to +20.8 mV | 43.0, 43.0, 42.9 MHz |
| sf_hot | -0.56 to +0.64 V | -56.2 to +63.9 mV | -11.2 to +12.8 mV | 30.4, 30.3, 29.1 MHz |
| fs_cold | -0.72 to +0.99 V | -72.4 to +99.1 mV | -14.5 to +19.8 mV | 44.9, 45.1, 45.2 MHz |

The common-mode range reached is vdd/2 -/+ 0.2 V at every corner, with at least 26.9 MHz of bandwidth (whole amplifier extracted). Outside the output range a one-sided hold keeps the servo from winding up in the direction that the clip would push it (see doc/design_review.rst, second review).

### Layout

Every block is drawn by its own KLayout script in layout/ (core, bias, tz, zcomp, obuf, gsw, rnet, zpair and integ alone), which places the kit's PCells in rows and draws straight wires, and layout/posnull.py places them as one block, posnull. The core and rnet sit in a left column turned to face a routing channel, and tz, zcomp, obuf and the two gain switches in a right column, so that Z is one short trunk at the right of the channel and INN one at its left. A ring of substrate ties on VSS surrounds the block. posnull is 275 um x 289 um (79,400 um2), over the plan's target of 50,000 um2 (pending list). signoff/amplifier.toml finds no DRC error in posnull or in any block drawn on its own (bias, tz, zcomp, zpair, obuf, gsw, rnet and integ) and matches each to its sheet, and signoff/core.toml does the same for the core. Our own measurement of two kit rules on the whole block (`make kit-rules`, layout/kit_rules.py) gives at most 11.3 um from any N+ area to its substrate or well tie (LU.b allows 20 um) and no wide-metal spacing below the kit's values.

`make wiring` (layout/wiring.py, run by CI after the sign-off; the table is from the CI run of this landing) prints the extracted capacitance of the three nets that set the bandwidth, against the same nets in the blocks extracted alone. The isolated p-wells of the core and of obuf are included as capacitors (layout/add_wells.py).

| net | whole amplifier extracted | in the blocks alone | wiring beyond | budget |
|---|---|---|---|---|
| Z | 81.3 fF | 61.8 fF (tz, zcomp, obuf) | 19.5 fF | at most 50 fF |
| INN | 367.3 fF | 361.7 fF (core) | 5.7 fF | at most 100 fF |
| OUT | 259.6 fF | 65.5 fF (both gain switches) | 194.1 fF, of which obuf's own output and its well are 160 fF | at most 300 fF |

![posnull layout](doc/posnull_layout.png)

The core alone is 147 um x 178 um (26,100 um2), and signoff/core.toml signs it off with one row of its own (core_offset).

![core layout](doc/core_layout.png)

## Model

model/posnull_model.py describes posnull as a current-feedback loop: the closed-loop gain is G T / (T + R2 + G Zinn) with T = A K Zt, where Zt is Rt in parallel with the lead resistor and Cz at Z, plus the buffer's gain and the servo around it. The model bench (`python3 model/bench.py`, a signoff command bench) simulates the blocks at each corner, each extracted from its own layout, reads Rinv, the buffer gain with the servo open and closed, Rt, Cz for each gain setting, A, the mirror ratio and poles, the servo crossover and the noise densities, and compares the model's gain-10 bandwidth with the AC of the whole amplifier extracted in the same run (row model_bw). It also prints the model's gain against bandwidth, DC gain error, residual offset, settling and noise (model/README.md).

## Instrumentation amplifier

spice/inamp.spice joins the REF pins of two posnull amplifiers, so the two R1 resistors form a 2 kohm gain resistor, the differential gain is G and the common mode passes at unity, for a differential ADC. In common mode no current flows in R1, so each loop crosses over about 1.5 times higher than in a single posnull (review F7). Each amplifier's Z pin therefore carries zpair, 10 kohm in series with 0.35 pF, which holds the common-mode peaking under 1 dB and a common-mode step under 10 % overshoot at every corner and gain, at the cost of differential bandwidth (at least 10 MHz at gain 10, an own row). A single posnull leaves Z open and keeps all of its own margins. The rows, the networks that were tried and the results are in doc/inamp.rst.

## Pins

| pin | function |
|---|---|
| VDD, VSS | supply, 3.0 to 3.6 V |
| INP | signal input, gates only |
| REF | foot of R1; the output is referred to it and R1's current flows in it, so it needs a low-impedance source |
| OUT | output, for a 2 pF load |
| IBIAS | bias current, 20 uA into the pin |
| G10, G50 | gain select at CMOS levels: G10 high gives 10, else G50 high gives 50, else 100 |
| SEN | servo enable: high closes the offset loop, low shorts the integrating capacitor (no correction); a rising edge restarts from a discharged integrator |
| Z | compensation node, for the instrumentation amplifier's zpair network; leave it open in single use, with at most 100 fF of wiring, because any load on it is part of the loop |

Every pin is a Metal4 pin on the block's edge. The positions are measured up from the bottom edge of the 289 um high block (build/gds/posnull_pins.txt, written by layout/posnull.py).

| pin | edge | position | width |
|---|---|---|---|
| SEN | left | 8.5 um | 0.3 um |
| G50 | left | 9.4 um | 0.3 um |
| G10 | left | 10.3 um | 0.3 um |
| IBIAS | left | 11.2 um | 0.3 um |
| VSS | left | 12.9 um | 2 um |
| VDD | left | 15.5 um | 2 um |
| OUT | right | 5.8 um | 0.3 um |
| REF | right | 6.7 um | 0.3 um |
| INP | right | 7.6 um | 0.3 um |
| Z | right | 131.4 um | 0.3 um |

No pin state opens the feedback loop.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind and then run:

```
make signoff    # netlists the sheets, draws and extracts every block, then signoff run on every configuration in signoff/
make test       # the project's own tests (pytest)
```

Both start with `make setup`, which installs the Debian and PyPI packages the project uses (patch, rsync, pytest, numpy, scipy, matplotlib). The EDA tools come with the machine: ngspice, xschem, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. posnull needs `signoff`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list.

CI (`.ci/run`) runs `make setup`, `make signoff`, `make wiring`, `make datasheet` and `make test` in a fresh clone. `make signoff` first draws every block and posnull whole, and extracts them (`make layouts`: the GDS files, their LVS netlists and the extracted netlists with the isolated wells added back, all in build/). `make wiring` prints the wiring capacitance of Z, INN and OUT from those extractions. `make datasheet` regenerates doc/datasheet_table.rst and the plots in doc/plots/ from the sign-off run (doc/plots.py). The whole CI run of this landing took 1844 s (31 minutes) on this machine's 8 cores, most of it the sign-off of signoff/posnull.toml (its rows took 1403 s): the instrumentation amplifier's transients, the 150 samples each of the offset and inamp_match benches and the overload transient, all on the whole amplifier extracted. The AC, DC-sweep and transient benches save only the nodes they measure.

While designing, `make sim BENCH=offset CORNER=ss_cold` runs one bench at one corner. `make checks` runs two one-off checks of the kit's models (junction capacitance at the operating point, rppd thermal noise). `make review` runs the design-review rows of review/review.toml and review/review_r3.toml, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (review/crossings.toml). Both copy signoff's table to review/results/ and are summarised in review/README.md and doc/design_review.rst. At the crossings every row holds except the plan's Z-mirror pole budget, which is on the pending list.

The model checks gave, at tt on the sheets (`make checks`): drain junction capacitance of 12.1 fF for M1 (ad = 15.2 um2) and 29.8 fF for M2 (ad = 38 um2), so the kit computes the junction areas, and 4.09 nV/rtHz from one 1 kohm rppd unit, 1.003 times 4kTR, so rppd makes thermal noise.

## Files

| path | contents |
|---|---|
| cells/*.sch, *.sym | leaf cells as xschem sheets: bias, ibuf, tz, zcomp, zpair, obuf, cmp, integ, gsw |
| cells/rnet.py, rnet.spice | feedback network, 100 rppd units typed out by the script |
| spice/core.spice, posnull.spice | hand-written levels above the leaves |
| layout/ | one KLayout script a block (core.py, bias.py, tz.py, zcomp.py, obuf.py, gsw.py, rnet.py, zpair.py, integ.py, with the row engine rows.py that they share), the assembly posnull.py, the LVS netlist and wells scripts, the wiring measurement (wiring.py), the kit-rule measurement and the layout pictures |
| benches/ | ngspice decks, one per bench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the benches' measurements (against behavioural stand-ins in tests/cases), of the rnet script, the mismatch freezer, the kit-rule measurement, the wiring measurement and the layout netlist scripts; tests/faults holds the planted faults (a mirror gate label in tz, the switched Cz drawn at twice its side in zcomp, and a well tie in the layout); tests/test_model.py and tests/test_plots.py test the model and the datasheet script |
| review/ | design-review and crossing configurations, their decks and their recorded tables |
| doc/ | the datasheet (datasheet.rst, its generated table and plots, plots.py), design review table, the design failures met, the layout pictures of the core and of posnull |
| model/ | the behavioural model (posnull_model.py) and the model bench that builds it from block decks at each corner (bench.py) |
| spice/inamp.spice, benches/inamp*.sp | the instrumentation amplifier and its benches (doc/inamp.rst) |
