Instrumentation amplifier
=========================

``inamp`` (``spice/inamp.spice``) is the classical first stage of an instrumentation amplifier built from two posnull amplifiers. Their REF pins are joined inside the cell at the node RG, so the two 1 kohm R1 resistors in series become a 2 kohm gain resistor. A differential input leaves RG still, and each half then works at its usual gain G = 1 + R2/R1 (10, 50 or 100). A common-mode input moves both INN nodes together, no current flows in R1, and the common mode passes to both outputs at unity. The output is differential, for a differential ADC, and its common-mode level follows the input.

Each half is a complete posnull with its own offset servo, so the differential offset is the difference of two servo residuals and needs no trim. Each half also keeps its own bias input, because every posnull is specified at 20 uA into IBIAS. Each half's Z pin carries a zpair cell (``cells/zpair.sch``), 10 kohm of rppd in series with a 0.35 pF MIM capacitor to VSS, for the common-mode loop described below.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - pin
     - function
   * - VDD, VSS
     - supply, 3.0 to 3.6 V
   * - INP, INM
     - differential input, MOS gates only
   * - OUTP, OUTM
     - differential output, OUTP - OUTM = G (INP - INM), each for a load of 2 pF
   * - IBIASP, IBIASM
     - bias current of each half, 20 uA into each pin
   * - G10, G50
     - gain select for both halves, as for posnull: G10 high gives 10, else G50 high gives 50, else 100
   * - SEN
     - servo enable for both halves, as for posnull

RG is an inner net (``xinamp.rg`` in a testbench). It must stay unloaded, because any current in it flows through R2 as well and shows up in the common-mode gain.

Common-mode loop
----------------

The loop of a current-feedback amplifier crosses over near A K / (2 pi Cz (R2 + N Rinv)), where N is the noise gain seen at the inverting input. In differential mode RG is still, each half sees R1 to a quiet node, and N = G exactly as in a single posnull. In common mode R1 carries no current, so N = 1 (design review, F7). With Rinv near 540 ohm the common-mode loop of each half runs about 1.5 times faster than its differential loop:

.. list-table::
   :header-rows: 1

   * - gain
     - R2 + G Rinv
     - R2 + Rinv
     - ratio
     - Cz in zcomp
   * - 10
     - 14.4 kohm
     - 9.5 kohm
     - 1.51
     - 0.37 pF
   * - 50
     - 76 kohm
     - 49.5 kohm
     - 1.54
     - 0.12 pF
   * - 100
     - 153 kohm
     - 99.5 kohm
     - 1.54
     - 0.12 pF

With nothing added, each output peaked 3.4 to 5.9 dB in common mode at gain 10, 4.2 to 7.1 dB at gain 50 and 5.7 to 7.9 dB at gain 100 (worst at ff_hot), and a 40 mV common-mode step overshot by 65 to 95 %. Gains 50 and 100 peak more than gain 10, so offering fewer gains does not help.

Networks that fit outside posnull were looked at first, on the common-mode half circuit (one posnull with REF left open, 2 pF on OUT) at ff_hot. None was kept.

- A capacitor from RG to VSS. Above 1/(pi R1 C) it lets R1 carry common-mode current, so N rises towards G and the loop slows down. The same current flows through R2, though, and the common-mode gain of each output rises with N. With 20 pF at gain 10 the common-mode response rose 21.6 dB above its 1 kHz value at 28 MHz. A common-mode step on the inputs would show up G times larger on each output.
- A series resistor between each posnull output and its pin, which keeps the 2 pF out of the loop. At gain 10 the common-mode peaking went from 5.9 dB to 5.8 dB with 100 ohm and to 5.3 dB with 300 ohm.
- Any other symmetric network outside the two cells loads the differential mode at least as much as the common mode, because only RG tells the two modes apart.

What works is more compensation at Z, which is inside posnull. posnull therefore brings Z out as a pin. A single posnull leaves it open and is exactly the amplifier that its own rows judge. The instrumentation amplifier places zpair on it, always in, at every gain. Its values come from a sweep on the common-mode and differential half circuits (REF held through 1e6 H and loaded with 50 fF for the common mode, so that Newton iteration converges, and through 1 ohm for the differential mode), with an ideal resistor and capacitor, core extracted and the other blocks from their sheets, at ff_hot for the peaking and ss_cold for the bandwidth:

.. list-table::
   :header-rows: 1

   * - network at Z
     - common-mode peaking at 10, 50, 100 (ff_hot)
     - differential bandwidth at 10 (ss_cold)
   * - none
     - 6.4, 8.1, 8.9 dB
     - 34.2 MHz (a single posnull, ``ac`` bench)
   * - 7 kohm, 0.25 pF
     - 1.17, 0.16, 0.75 dB
     - 17.6 MHz
   * - 2 kohm, 0.3 pF
     - 1.24, 0.00, 0.04 dB
     - 17.1 MHz
   * - 7 kohm, 0.3 pF
     - 0.61, 0.00, 0.00 dB
     - 16.0 MHz
   * - 12 kohm, 0.3 pF
     - 0.33, 0.00, 0.00 dB
     - 15.4 MHz
   * - 20 kohm, 0.25 pF
     - 1.43, 0.38, 0.59 dB
     - 16.5 MHz
   * - 10 kohm, 0.3 pF
     - 0.40, 0.00, 0.00 dB
     - 15.6 MHz
   * - 10 kohm, 0.35 pF
     - 0.02, 0.00, 0.00 dB
     - 14.2 MHz

Below about 7 kohm the network damps the loop less, and above about 15 kohm it acts as a bare resistor near crossover. The 0.3 pF version met the peaking row on the whole instrumentation amplifier, but a 40 mV common-mode step overshot by 11.1 % at ff_hot and gain 10, so the drawn value is 0.35 pF. The differential bandwidth at gain 10 falls to about half that of a single posnull, because the same network slows both modes. The instrumentation amplifier's bandwidth row asks for at least 10 MHz at gain 10 for that reason. At gains 50 and 100, where zcomp holds only 0.12 pF, zpair dominates Z and the bandwidth falls to about a quarter (3.8 and 1.9 MHz at ss_cold on the half circuit). Their rows ask for the same gain-bandwidth product as gain 10, at least 2 MHz and 1 MHz. A zpair switched down to 0.25 pF at gains 50 and 100 would give back about 30 % (4.9 and 2.4 MHz), and less than that takes the gain-100 common-mode peaking over 1 dB (1.67 dB with 0.2 pF behind 20 kohm), so zpair is not switched.

Testbenches
-----------

Every bench drives each input through 1 kohm, feeds each bias pin from a 20 uA source with 10 Mohm beside it, holds SEN high and loads each output with 2 pF.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - bench
     - what it measures
   * - ``benches/inamp.sp``
     - small-signal differential gain at 1 Hz (the DC gain, held by the servo), the gain at 1 MHz against it at gain 10, -3 dB bandwidth of OUTP - OUTM against 1 kHz, and the common-mode response of each output above its 1 kHz value, at gains 10, 50 and 100. It prints no peaking when an output's common-mode gain at 1 kHz is more than 1 dB from unity
   * - ``benches/inamp_match.sp``
     - differential offset at the operating point, referred to the input through 10, and common-mode rejection at 1 kHz and 1 MHz, 20 dB (the nominal gain) less OUTP - OUTM per volt of common-mode input, at gain 10, 30 mismatch samples at each corner. It prints no offset when the outputs sit more than 50 mV from the input common mode (13 mV at most over the 150 samples of the CI run)
   * - ``benches/inamp_range.sp``
     - incremental differential gain while the common mode ramps 1 V up and 1 V down from vdd/2 in 50 us, and the two points where it first leaves 1 % of 10
   * - ``benches/inamp_step.sp``
     - overshoot of each output after a 40 mV common-mode step with a 5 ns edge, at gains 10, 50 and 100

Newton iteration does not find the operating point with the REF pins joined and the servo closed. It does with SEN low, or with REF held, so the integrator with no fixed REF is what defeats it. Each analysis therefore starts from a 100 us transient (``optran`` in the decks), by which time the servo has settled. On one mismatch sample at tt a 200 us transient moved the offset by 1.8 uV, and a 20 us one by 7.5 uV. The transient costs about 15 s a sample, so ``inamp_match`` sets ``keepopinfo`` and takes the offset from the operating point that its AC analysis leaves behind, instead of solving it twice.

Results
-------

The rows are in ``signoff/posnull.toml`` (names starting with ``inamp_``) and are judged in every sign-off run, with both amplifiers extracted whole from the layout of posnull (``build/gds/posnull.gds``) and zpair extracted from its own. Their figures are in the README and in the datasheet's table.

In the CI sign-off run of the whole amplifier drawn, every row is met at every corner, on both amplifiers extracted whole with capacitance only. The wires of the two REF paths lie in the 2 kohm gain resistor, and by hand their 0.51 ohm each shifts the gain by -0.046 % at gain 10 (README, resistance extraction). At the worst corner the offset is -2.57 to +2.19 mV (mean -/+ 3 sigma, ss_cold), the least common-mode rejection of 30 samples is 91.1 dB at 1 kHz (fs_cold) and 63.6 dB at 1 MHz (ss_cold), the gain error at 10 is 0.37 % (sf_hot), the gain at 1 MHz is 1.49 % below the DC gain (ss_cold, against the 1.5 % limit), the differential bandwidth is 12.9 MHz at gain 10 (ss_cold), and 3.20 and 1.60 MHz at gains 50 and 100 (sf_hot), the common-mode peaking is 0.10 dB (ff_hot, gain 10) and none at gains 50 and 100, a 40 mV common-mode step overshoots 6.7 % (ff_hot), and the input common-mode range is -0.33 to +0.26 V around vdd/2 (ss_cold). The README lists the rows with their benches.
