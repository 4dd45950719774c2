Instrumentation amplifier
=========================

``inamp`` (``spice/inamp.spice``) is the classical first stage of an instrumentation amplifier built from two posnull amplifiers. Their REF pins are joined inside the cell at the node RG, so the two 1 kohm R1 resistors in series become a 2 kohm gain resistor. A differential input leaves RG still, and each half then works at its usual gain G = 1 + R2/R1 (10, 50 or 100). A common-mode input moves both INN nodes together, no current flows in R1, and the common mode passes to both outputs at unity. The output is differential, for a differential ADC, and its common-mode level follows the input.

Each half is a complete posnull with its own offset servo, so the differential offset is the difference of two servo residuals and needs no trim. Each half also keeps its own bias input, because every posnull is specified at 20 uA into IBIAS.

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

RG is an inner net (``xinamp.rg`` in a testbench). It must stay unloaded, for the reasons below.

Common-mode loop
----------------

The loop of a current-feedback amplifier crosses over near A K / (2 pi Cz (R2 + N Rinv)), where N is the noise gain seen at the inverting input. In differential mode RG is still, each half sees R1 to a quiet node, and N = G exactly as in a single posnull. In common mode R1 carries no current, so N = 1 (design review, F7). With Rinv near 540 ohm the common-mode loop of each half runs about 1.5 times faster than its differential loop:

.. list-table::
   :header-rows: 1

   * - gain
     - R2 + G Rinv
     - R2 + Rinv
     - ratio
     - Cz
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

Gains 50 and 100 keep their margin in a single posnull with the small Cz, but they have little to spare, and in common mode they peak more than gain 10 (table below). So offering fewer gains does not help. Every gain peaks by more than 3 dB at every corner.

We looked at three networks that fit in ``spice/inamp.spice`` without touching posnull. All figures in this list come from one-off ngspice runs of the common-mode half circuit (one posnull with REF left open, 2 pF on OUT) with the core extracted and the other blocks from their sheets. They are not kept as benches.

- A capacitor C from RG to VSS. Above 1/(pi R1 C) it lets R1 carry common-mode current, so N rises towards G and the loop slows down. The same current flows through R2, though, and the common-mode gain of each output is N as well. Near crossover, where the loop needs N close to G, the common-mode gain is close to G too. With 20 pF at gain 10 the common-mode response rose to 21.6 dB above its value at 1 kHz at 28 MHz (ff_hot), and a common-mode step on the inputs would show up G times larger on each output. This trades a ringing loop for a common-mode gain of G at high frequency, so we did not place it.
- A series resistor between each posnull output and its pin, which keeps the 2 pF out of the loop. At gain 10 and ff_hot the common-mode peaking went from 5.9 dB to 5.8 dB with 100 ohm and to 5.3 dB with 300 ohm.
- Any other symmetric network outside the two cells loads the differential mode at least as much as the common mode, because only RG tells the two modes apart.

What does work is more compensation at Z in each half, and Z is inside posnull. With an ideal 0.25 pF behind 7 kohm added at Z, always in, the common-mode peaking at ff_hot fell to 0.97, 0.00 and 0.04 dB at gains 10, 50 and 100 (0.34, 0.00 and 0.00 dB at fs_cold). The differential bandwidth at ss_cold fell from 34.2 to 17.6 MHz at gain 10, from 13.0 to 4.9 MHz at gain 50 and from 6.7 to 2.4 MHz at gain 100. A smaller addition (0.15 pF behind 10 kohm) keeps 21.6 MHz at gain 10 but leaves 2.3 dB of common-mode peaking. Either way it needs a posnull with another Z network, which this cell does not have.

The cell therefore holds the two posnull amplifiers and nothing else, and it offers gains 10, 50 and 100. The common-mode peaking and step rows are not met and stand in ``signoff/pending``. The differential figures are those of a single posnull, because in differential mode each half sees exactly what a single amplifier sees.

Testbenches
-----------

Every bench drives each input through 1 kohm, feeds each bias pin from a 20 uA source with 10 Mohm beside it, holds SEN high and loads each output with 2 pF.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - bench
     - what it measures
   * - ``benches/inamp.sp``
     - small-signal differential gain at 1 Hz (the DC gain, held by the servo), -3 dB bandwidth of OUTP - OUTM against 1 kHz, and the common-mode response of each output above its 1 kHz value, at gains 10, 50 and 100
   * - ``benches/inamp_match.sp``
     - differential offset at the operating point, referred to the input through 10, and common-mode rejection at 1 kHz and 1 MHz, 20 dB (the nominal gain) less OUTP - OUTM per volt of common-mode input, at gain 10
   * - ``benches/inamp_range.sp``
     - incremental differential gain while the common mode ramps 1 V up and 1 V down from vdd/2 in 50 us, and the two points where it first leaves 1 % of 10
   * - ``benches/inamp_step.sp``
     - overshoot of each output after a 40 mV common-mode step with a 5 ns edge, at gains 10, 50 and 100

Newton iteration does not find the operating point with the REF pins joined. Each analysis therefore starts from a 100 us transient (``optran`` in the decks), by which time the servo has settled. On one mismatch sample at tt a 200 us transient moved the offset by 1.8 uV.

Results
-------

The figures come from ``signoff sim`` runs of the four benches at each corner, the offset and rejection with 30 mismatch samples at each, before the rows were added to ``signoff/posnull.toml``. The core is extracted from its layout and the other blocks are simulated from their sheets (signoff prints this as "on the schematic"). The table will be refreshed from the CI run.

.. list-table:: Differential figures
   :header-rows: 1

   * - corner
     - offset, mean -/+ 3 sigma
     - gain error at 10
     - bandwidth at 10, 50, 100
     - CMRR at 1 kHz, least sample
     - CMRR at 1 MHz, least sample
     - common-mode range around vdd/2
   * - limit
     - within 4 mV
     - within 1.5 %
     - at least 20 MHz at 10
     - at least 60 dB
     - at least 40 dB
     - beyond -/+ 0.2 V
MATCH_AND_RANGE_ROWS

.. list-table:: Common-mode figures, worse of the two outputs
   :header-rows: 1

   * - corner
     - peaking at 10
     - peaking at 50
     - peaking at 100
     - overshoot of a 40 mV step at 10, 50, 100
   * - limit
     - at most 1 dB
     - at most 1 dB
     - at most 1 dB
     - at most 10 %
   * - tt
     - 3.97 dB
     - 5.45 dB
     - 6.74 dB
     - 32.6, 61.0, 79.0 %
   * - ss_cold
     - 4.09 dB
     - 4.15 dB
     - 5.73 dB
     - 20.6, 46.1, 65.4 %
   * - ff_hot
     - 5.91 dB
     - 7.15 dB
     - 7.95 dB
     - 46.6, 77.5, 94.8 %
   * - sf_hot
     - 3.42 dB
     - 4.62 dB
     - 5.94 dB
     - 26.3, 52.3, 68.4 %
   * - fs_cold
     - 5.22 dB
     - 6.77 dB
     - 7.78 dB
     - 42.4, 74.7, 92.3 %

Every common-mode figure misses its limit at every corner, as the analysis above expects.
