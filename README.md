# posnull

posnull is a CMOS current-feedback amplifier for IHP SG13G2 with a continuous offset servo. It is a programmable-gain driver (10, 50 or 100) between an image sensor's column readout and its ADC. A complementary source-follower input buffer gives the amplifier its speed, and a slow servo removes the buffer's threshold offset: a comparison pair senses INP - INN, an integrator on a MIM capacitor holds the error, and a steering pair feeds it back as two currents into the buffer's level shifters until INN sits on INP. All devices are sg13_hv MOS, rppd resistors and MIM capacitors on a 3.0 to 3.6 V supply from -20 to 85 C.

```
                  +------------------------------ core ---------------------------------+
 INP ---+---------| ibuf  MP3 -> A -> MN1 --+-- INN          MN1 drain DP --> tz PMOS mirror --+
        |         |       MN4 -> B -> MP2 --+                MP2 drain DN --> tz NMOS mirror --+-- Z -- obuf -- OUT
        |         |       ^ ICP into A      ^ ICN out of B                                     |
        |         | integ  cap VC-VM, SEN reset, steering pair on VC and VM                     |
        +---------| cmp    PMOS pair on INP and INN, error current into VC                      |
                  +-----------------------------------------------------------------------------+
 REF -- R1 1k -- INN -- 9k -- T9 -- 40k -- T49 -- 50k -- OUT      gsw (G10): T9 to OUT, gsw (G50): T49 to OUT
 bias: IBIAS reference, PB, NB, PCAS, NCAS and VM for every block
```

## Results

The figures come from the sign-off run of CI (`make signoff`, which is `signoff run signoff/posnull.toml`) on the schematic, with estimated wire loads and the kit's junction areas. Nothing is extracted yet because the core is not drawn. Each row is judged at the five locked corners (tt, ss_cold, ff_hot, sf_hot, fs_cold), the offset row with 30 mismatch samples at each. The figure given is the worst over the corners.

| row | limit | result | worst corner | source | bench |
|---|---|---|---|---|---|
| offset, mean plus and minus 3 sigma | within 4 mV | 2.27 mV | ss_cold | schematic | benches/offset.sp |
| gain_error at gain 10 | within 1.5 % | 0.37 % | sf_hot | schematic (extracted not yet) | benches/gain.sp |
| bw_g10 | at least 20 MHz | 31.0 MHz | ss_cold | schematic (extracted not yet) | benches/ac.sp |
| psrr_1k | at least 45 dB | 66.9 dB | sf_hot | schematic (extracted not yet) | benches/psrr.sp |
| psrr_1m | at least 20 dB | 27.9 dB | sf_hot | schematic (extracted not yet) | benches/psrr.sp |
| settle, offset at 20 us less its final value | within 1 mV | 0.0007 mV | ff_hot | schematic | benches/settle.sp |
| power at 3.3 V | at most 5 mW | 3.07 mW | tt | schematic | benches/power.sp |
| bw_g100 (stretch) | at least 5 MHz | 1.79 MHz, unmet | ss_cold | schematic | benches/ac.sp |
| noise_1m (stretch) | at most 15 nV/rtHz | 18.8 nV/rtHz, unmet | sf_hot | schematic | benches/noise.sp |
| function_tt, gain of a 40 mV step | 9.5 to 10.5 | 10.04 | tt | schematic | benches/func.sp |
| function, every corner | 9.5 to 10.5 | 10.06 | ss_cold | schematic | benches/func.sp |
| stability_cfoa, peaking at gain 10 | at most 1 dB | 0.48 dB | ff_hot | schematic | benches/ac.sp |
| stability_servo, phase margin | at least 60 deg | 69.5 deg | ss_cold | schematic | benches/servo.sp |
| model_bw | within 15 % | not built | | | |

Every row that is not met, and every part of the specification that is not built yet, stands in [signoff/pending](signoff/pending), which CI prints.

The same netlist runs with the servo on and off side by side in the func bench (same CI sign-off run, schematic). The uncompensated amplifier shows the raw buffer offset, which at fs_cold drives the output into the rail at gain 10.

| corner | gain, servo on | offset, servo on | gain, servo off | offset, servo off |
|---|---|---|---|---|
| tt | 10.04 | -0.05 mV | 9.62 | 43.8 mV |
| ss_cold | 10.06 | 0.08 mV | 7.60 | 60.6 mV |
| ff_hot | 10.03 | -0.17 mV | 9.69 | 21.7 mV |
| sf_hot | 10.01 | -0.12 mV | 9.25 | -42.3 mV |
| fs_cold | 10.03 | -0.06 mV | 0.65 (clipped) | 108.7 mV |

The offset servo crosses over between 94 kHz (sf_hot) and 144 kHz (ss_cold) with 66 to 71 dB of loop gain at 10 Hz (benches/servo.sp, schematic).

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

No pin state opens the feedback loop.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind and then run:

```
make signoff    # netlists the sheets, then signoff run on every configuration in signoff/
make test       # the project's own tests (pytest)
```

Both start with `make setup`, which installs the Debian and PyPI packages the project uses (patch, rsync, pytest). The EDA tools come with the machine: ngspice, xschem, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. posnull needs `signoff`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list.

CI (`.ci/run`) runs `make setup`, `make signoff` and `make test` in a fresh clone. The whole run took 36 s on an 8-core machine, most of it the 150 offset samples.

While designing, `make sim BENCH=offset CORNER=ss_cold` runs one bench at one corner. `make checks` runs two one-off checks of the kit's models (junction capacitance at the operating point, rppd thermal noise), and `make review` runs the design-review decks in review/ (about 2 minutes, results in review/results/, summary in review/README.md and doc/design_review.rst).

The model checks gave, at tt on the schematic (`make checks`): drain junction capacitance of 3.0 fF for M1 (ad = 3.8 um2) and 8.8 fF for M2 (ad = 11 um2), so the kit computes the junction areas, and 4.09 nV/rtHz from one 1 kohm rppd unit, 1.003 times 4kTR, so rppd makes thermal noise.

## Files

| path | contents |
|---|---|
| cells/*.sch, *.sym | leaf cells as xschem sheets: bias, ibuf, tz, obuf, cmp, integ, gsw |
| cells/rnet.py, rnet.spice | feedback network, 100 rppd units typed out by the script |
| spice/core.spice, posnull.spice | hand-written levels above the leaves |
| benches/ | ngspice decks, one per bench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the benches' measurements (against behavioural stand-ins in tests/cases) and of the rnet script; tests/faults holds the planted fault |
| doc/ | design review table and the design failures met |
