posnull datasheet
=================

posnull is a CMOS current-feedback amplifier for IHP SG13G2 with a continuous offset servo. It sits between an image sensor's column readout and its ADC and gives OUT = REF + G (INP - REF), with G set to 10, 50 or 100 by two pins. The feedback network is inside the cell, so it is placed as a complete gain stage with no external resistors.

The input buffer is a class-AB complementary source follower. It gives the amplifier its speed, but the threshold mismatch between its NMOS and PMOS followers leaves tens of millivolts of offset, more at the skewed corners. A slow servo takes that offset out. A common-centroid PMOS pair compares INP with INN, an integrator on a MIM capacitor holds the error, and a steering pair feeds it back as two currents into the buffer's level shifters until INN sits on INP. What is left is the offset of the comparison pair and of the mirrors at the high-impedance node. The servo crosses over near 100 kHz (``benches/servo.sp``, every block extracted from its own layout), so it settles within about 10 us of power-up and also rejects slow supply ripple. Above its crossover the buffer works on its own, as in any current-feedback amplifier, so the gain error in band is that of the followers rather than the DC figure.

Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor. There is no logic and no clock.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - pin
     - function
   * - VDD, VSS
     - supply, 3.0 to 3.6 V
   * - INP
     - signal input, MOS gates only. Drive it from at most 1 kohm, as every testbench does. A source of several kohm peaks the gain-10 response past 1 dB at the fast corners (whole amplifier extracted with capacitance only, design review row D1; no testbench here covers it).
   * - REF
     - foot of the internal 1 kohm R1. The output is referred to REF and the current of the feedback network flows in it, so it must be driven from a low impedance (1 ohm in the testbenches).
   * - OUT
     - output, for a load of 2 pF
   * - IBIAS
     - bias current input, 20 uA into the pin
   * - G10, G50
     - gain select at CMOS levels, see the table below
   * - SEN
     - servo enable. High closes the offset loop. Low shorts the integrating capacitor, which holds the correction at zero, so the cell runs as an uncompensated amplifier. A rising edge restarts the loop from a discharged integrator.
   * - Z
     - compensation node, brought out for the instrumentation amplifier's zpair network. Leave it open in single use, with at most 100 fF of wiring on it. Capacitance on Z is part of the loop: at ss_cold 100 fF takes the gain-10 bandwidth from 34.1 to 26.0 MHz, and about 230 fF fails the 20 MHz row (signoff sim of a scratch ac deck, core extracted).

.. list-table::
   :header-rows: 1

   * - G10
     - G50
     - gain
   * - high
     - any
     - 10
   * - low
     - high
     - 50
   * - low
     - low
     - 100

No pin state opens the feedback loop.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typical
     - max
     - unit
   * - supply, VDD - VSS
     - 3.0
     - 3.3
     - 3.6
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - bias current into IBIAS
     -
     - 20
     -
     - uA
   * - load on OUT
     -
     - 2
     -
     - pF
   * - source resistance at INP
     -
     -
     - 1
     - kohm
   * - REF and INP common mode
     - vdd/2 - 0.2
     - vdd/2
     - vdd/2 + 0.2
     - V

The testbenches drive INP through 1 kohm, REF through 1 ohm and IBIAS from a current source with 10 Mohm beside it, and they ramp the supply and logic pins with real edges. The results are taken at five corners:

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - VDD (V)
     - temperature (C)
     - resistors and capacitors
   * - tt
     - typical
     - 3.3
     - 27
     - typical
   * - ss_cold
     - slow
     - 3.0
     - -20
     - wcs
   * - ff_hot
     - fast
     - 3.6
     - 85
     - bcs
   * - sf_hot
     - slow NMOS, fast PMOS
     - 3.0
     - 85
     - wcs
   * - fs_cold
     - fast NMOS, slow PMOS
     - 3.6
     - -20
     - bcs

The two skewed corners set the largest raw offset of the input buffer.

Results
-------

Every figure comes from ngspice runs of the testbenches in ``benches/`` under signoff, with the kit's models. Each run simulates the whole amplifier extracted from its layout with capacitance only (``build/gds/posnull.gds``), with the four isolated p-wells of the core and obuf added back as capacitors, so the tables below say "whole amplifier extracted". The rows judged on the extraction with wire resistance as well are in the layout section below. Each row gives the typical value at tt and the worst value over the corners, that is the one nearest its limit. For the offset each corner gives the mean minus and plus 3 sigma of 30 mismatch samples. The other rows, apart from the instrumentation amplifier's offset and rejection, are taken without mismatch, so the gain error leaves out the spread of the resistor ratio R2/R1.

.. include:: datasheet_table.rst
   :start-after: .. part rows
   :end-before: .. part servo

The noise row is an estimate from ngspice's .noise analysis. The model_bw row compares the behavioural model (``model/posnull_model.py``, parameters from block decks at the same corner, each block extracted from its own layout) with the gain-10 bandwidth of the whole amplifier extracted with capacitance only, in the same run of the model bench. The model reads from 9.1 % below (sf_hot) to 2.2 % above the transistors (fs_cold).

Servo on and off
~~~~~~~~~~~~~~~~

The same netlist runs with SEN high and with SEN low. With SEN low the raw offset (up to about 100 mV at the skewed corners) can put the output beyond its range at gain 10, so the testbenches first move INP with a slow nulling loop of their own until OUT sits on REF, and take the SEN-low figures around that point. The nulling loop is part of the testbench, not of the cell, and it is open during every AC analysis. The offset testbench solves each mismatch sample twice, once with SEN high and once with SEN low, so both columns come from the same devices. The DC gain error is taken from two operating points 40 mV apart, and the error at 1 MHz from the AC gain against INP, both at gain 10.

.. include:: datasheet_table.rst
   :start-after: .. part servo
   :end-before: .. part rejection

The supply rejection is input-referred, at gain 10, from the supply ripple at OUT against the signal gain.

.. include:: datasheet_table.rst
   :start-after: .. part rejection
   :end-before: .. part ranges

Ranges
~~~~~~

The output range is where the incremental gain at gain 10 stays within 1 % of 10 with the servo closed and REF at vdd/2. At gains 50 and 100 the output range is narrower than at gain 10, because the larger R2 takes the incremental gain out of 1 % sooner, so the gain-10 range divided by G overstates the input range there. The output window does not move with REF, so a REF away from vdd/2 shortens the range on the side that it moves toward.

.. include:: datasheet_table.rst
   :start-after: .. part ranges
   :end-before: .. part sources

Beyond the output range a one-sided hold keeps the servo from winding up in the direction that the clip pushes it. The time back to within 1 mV of the earlier offset after 10 us beyond the range is the overrange_recovery row.

Curves
------

.. include:: datasheet_table.rst
   :start-after: .. part sources
   :end-before: .. part end

.. figure:: plots/closed_loop.png

   Closed-loop gain OUT/INP at gains 10, 50 and 100 with 2 pF and SEN high, and at gain 10 with SEN low (dashed, tt). From |closed_loop_source|.

.. figure:: plots/offset_histogram.png

   Input offset of the mismatch samples at each corner, with SEN high (servo on) and SEN low (servo off) on the same samples. From |offset_histogram_source|.

.. figure:: plots/settling.png

   Offset after power-up from a discharged integrator at gain 10, against its final value. The supply ramps over 1 us from time zero, and the settle row reads the error at 20 us (dotted lines at 1 mV and 20 us). From |settling_source|.

.. figure:: plots/step.png

   Output after a 40 mV step of INP (from +20 to -20 mV around REF, 10 ns edge) at gain 10, once the servo has settled (left), and the same output against its value at 34.9 us (right). With SEN high the servo follows the step's slow content and leaves a tail of a few millivolts at the output. With SEN low (dashed, tt) there is no tail, but the gain is lower. The testbench's time step is at most 20 ns, so the edge itself is not resolved. From |step_source|.

.. figure:: plots/psrr.png

   Input-referred supply rejection at gain 10 with SEN high (solid) and SEN low (dashed). The triangles mark the limits at 1 kHz and 1 MHz. From |psrr_source|.

.. figure:: plots/noise.png

   Input-referred noise density at gain 10 with SEN high, estimated from .noise with a noiseless 1 kohm source. The triangle marks the stretch limit at 1 MHz. From |noise_source|.

.. figure:: plots/ranges.png

   DC transfer at gain 10 with the servo closed (left) and its incremental gain against the output (right). The grey band is 10 within 1 %. From |ranges_source|.

.. figure:: plots/power.png

   Supply power, bias current included, averaged from 50 to 60 us after power-up at gain 10. The star is the power row at tt, from bench power. The dotted line is the 5 mW limit, which holds at tt and 3.3 V. From |power_source|.

Layout
------

posnull is drawn whole: one block of 272.9 um by 290.9 um (79,372 um2), made by ``layout/posnull.py`` from the blocks that ``layout/core.py``, ``bias.py``, ``tz.py``, ``zcomp.py``, ``obuf.py``, ``gsw.py`` and ``rnet.py`` draw with the kit's PCells. It and every block drawn on its own are DRC-clean and matched to their schematics in ``signoff/amplifier.toml``. Every row above simulates posnull extracted with capacitance only, and ``signoff/amplifier.toml`` judges the gain at 10 and 50, the gain-10 bandwidth and peaking, the offset with no mismatch and the paths below on the extraction with wire resistance. The core and rnet sit in a left column, tz, zcomp, obuf and the gain switches in a right column, with a routing channel between them, and a ring of substrate ties on VSS surrounds the block. The plan's target of 50,000 um2 is not met (``signoff/pending``).

The wires that carry the feedback network's current set the gain as much as its resistors do, so they stay out of the channel. rnet sits at the outer end of its column with R1 next to the REF pin, INN runs on TopMetal1 from rnet's R1/R2 node to a bus over the core's followers, and T9 and T49 run on TopMetal2 from rnet's taps to TopMetal1 plates on the gain switches. The switches' other side drops onto a 1 um OUT trunk, and the OUT pin leaves that trunk below the switches, where no current flows.

Pins are on the left or right edge, their positions measured up from the bottom edge (``build/gds/posnull_pins.txt``, written by ``layout/posnull.py``). REF is a Metal2 pin as tall as R1's plate, every other pin is on Metal4.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - position
     - width
   * - SEN
     - left
     - 8.3 um
     - 0.3 um
   * - G50
     - left
     - 9.2 um
     - 0.3 um
   * - G10
     - left
     - 10.1 um
     - 0.3 um
   * - IBIAS
     - left
     - 11.0 um
     - 0.3 um
   * - VSS
     - left
     - 12.7 um
     - 2 um
   * - VDD
     - left
     - 15.3 um
     - 2 um
   * - REF
     - left
     - 61.6 um
     - 4.8 um
   * - OUT
     - right
     - 6.1 um
     - 1 um
   * - INP
     - right
     - 7.4 um
     - 0.3 um
   * - Z
     - right
     - 125.6 um
     - 0.3 um

Wire resistance of the feedback network's paths, from a nodal solve of the whole amplifier extracted with wire resistance (``layout/paths.py``, rows of ``signoff/amplifier.toml``; each path stops at the rppd unit's Metal1, and a switch's channels count as its 50 ohm). The kit's high-resistance wire variant (20 ohm a cut against 9, 0.103 ohm/sq against 0.088) together with 85 C (0.353 %/K) multiplies a path by at most 2.7, the case of a path made only of cuts, and the last column gives that bound.

.. list-table::
   :header-rows: 1

   * - path
     - typical
     - budget
     - high variant at 85 C, at most
   * - REF pin to R1
     - 0.51 ohm
     - 1 ohm
     - 1.36 ohm
   * - followers' sources to the R1/R2 node
     - 0.97 ohm
     - 10 ohm
     - 2.61 ohm
   * - OUT branch through the G10 switch to T9, beyond Ron
     - 2.27 ohm
     - 9 ohm
     - 6.08 ohm
   * - OUT branch through the G50 switch to T49, beyond Ron
     - 2.30 ohm
     - 49 ohm
     - 6.17 ohm

At the bound, REF's path would take 0.14 % from the gain at gain 10 and the G10 path would add 0.07 %, against the worst gain error of +0.44 % on the resistance extraction (amplifier_gain_error, sf_hot, CI run of this landing).

On the extraction with wire resistance (``signoff/amplifier.toml`` at tt, ss_cold, ff_hot and sf_hot, CI run of this landing) the DC gain error is at most +0.44 % at gain 10 (sf_hot) and -0.31 % at gain 50 (ss_cold), the gain-10 bandwidth at least 38.1 MHz (sf_hot) with at most 0.75 dB of peaking (ff_hot), the gain at 1 MHz at most 1.06 % below 10 (ss_cold), the gain-100 bandwidth at least 5.21 MHz (ss_cold), the offset with no mismatch within 0.29 mV (ff_hot), and the output range at least -0.41 to +0.60 V around REF (ss_cold).

Wiring capacitance from the whole amplifier's capacitance extraction against the same nets in the blocks extracted alone (``make wiring``, ``layout/wiring.py``, in the CI run of this landing; extracted layouts, with the isolated wells added back): Z 82.2 fF, of which 20.4 fF is wiring (budget 50 fF); INN 413.5 fF, of which 9.4 fF is wiring beyond the core (budget 100 fF); OUT 309.0 fF, of which 217.4 fF is beyond the gain switches, most of it obuf's own output and its isolated well (160 fF; budget 300 fF).

.. figure:: plots/posnull_layout.png

   posnull layout, drawn from ``build/gds/posnull.gds`` by ``layout/picture.py`` (``make layout-picture``).

The core alone (ibuf, cmp and integ) is 147 um by 178 um and is signed off on its own in ``signoff/core.toml``.

.. figure:: plots/core_layout.png

   Core layout, drawn from ``build/gds/core.gds`` by ``layout/picture.py``.

Use
---

Give REF a low-impedance source, because R1's current flows in it. At gain 10 an output 0.8 V above REF draws 80 uA from REF. Hold SEN high in normal operation. After power-up the servo starts from zero correction, and the settle row gives the offset error 20 us after the supply starts to rise. A rising edge of SEN restarts the servo in the same way, but it has no testbench of its own. At gains 50 and 100 the input range is narrower than the gain-10 range in the table above divided by G (see Ranges).

Instrumentation amplifier
-------------------------

Two posnull cells with their REF pins joined form the first stage of an instrumentation amplifier (``spice/inamp.spice``). The two R1 resistors become a 2 kohm gain resistor, the differential gain is G and the common mode passes at unity, for a differential ADC. In common mode R1 carries no current, so each loop runs about 1.5 times faster than in a single posnull. Each cell's Z pin therefore carries zpair (10 kohm in series with 0.35 pF), which keeps the common-mode peaking and step within their rows at every corner and gain and halves the differential bandwidth. Its pins, benches and the networks that were tried are in ``doc/inamp.rst``. Its rows (names starting with ``inamp_``) are in the table above, from the same sign-off run.

Making the figures
------------------

``make datasheet`` runs ``doc/plots.py`` on the last sign-off run in ``build/signoff/posnull`` (after ``make signoff``). It writes the plots in ``doc/plots/`` and the tables in ``doc/datasheet_table.rst``, and it stops with an error that names the file when an input is missing or garbled. ``python3 doc/plots.py FOLDER --partial`` accepts a run that lacks some corners, while working. The offset testbench's runs and the tables of every testbench are read from ``spec/BENCH/CORNER`` (or ``CORNER_sample_N``) in the run folder: each run's ``run.log`` for its printed figures, and the curves that the testbenches write with ngspice's wrdata beside it (``ac_curves.txt``, ``psrr_curves.txt``, ``settle_vos.txt``, ``func_wave.txt``, ``noise_density.txt`` and ``swing_transfer.txt``).
