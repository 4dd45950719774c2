Design review
=============

The plan was reviewed before the first cut, and each fault found has its fix in the schematic. Every serious finding has a row in ``review/review.toml`` (``make review``, table in ``review/results/review.md``) or in the sign-off. The figures in the first table come from the first cut's schematic, as recorded when it landed. The review's rows were run again on the present schematic, and those results are given after the table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - R1
     - Servo range against Rinv: without a lever the level shifters move INN about 72 mV, short of the 130 mV raw offset at sf_hot.
     - serious
     - 1.2 kohm rppd in series with each level shifter carries the steered current; M3 and M4 are wide enough to absorb the standing IR drop.
     - the R1 rows of ``review/review.toml`` (range.sp, VC - VM swept from -0.6 to +0.6 V). sf_hot: raw offset -42.6 mV, range -181.8 to +115.4 mV, null at split 0.65. fs_cold: raw +118.7 mV, range -47.6 to +209.3 mV, null at split 0.13 with 48 mV to spare. Rinv at the null is 667 and 609 ohm, above the plan's 450 ohm (open, see below).
   * - R2
     - Settling assumed a slewing phase; at a 40 kHz crossover the error at 20 us is 1.4 mV at sf_hot.
     - serious
     - Crossover of at least 55 kHz at the slowest corner, phase margin checked at the fastest.
     - the R2 rows of ``review/review.toml`` and the sign-off rows settle and stability_servo. sf_hot: crossover 93.7 kHz, margin 72.8 deg, error at 4, 10 and 20 us of 9.9, 2.55 and -0.0003 mV. fs_cold: 127.6 kHz, 71.2 deg, error at 20 us -0.0001 mV.
   * - R3
     - A degenerated comparison pair refers its load mismatch to the input multiplied by I/gm.
     - serious
     - Undegenerated PMOS pair in weak inversion at 0.2 uA a side (400 um2 per device), long load at low gm/Id (240 um2).
     - the R3 rows of ``review/review.toml``, 30 samples at tt. Mismatch in cmp and integ only: sigma 0.45 mV. Every device: sigma 0.65 mV, mean -0.10 mV, band -2.06 to +1.85 mV. The offset row gives 2.27 mV at ss_cold, the worst corner, against 4 mV.
   * - R4
     - Z mirrors of 200 um2 put their poles near 62 to 92 MHz and 2 dB of peaking at ff_hot; the NMOS diode at 1.18 V at ss_cold.
     - serious
     - Single diodes, cascoded outputs with bias from replica diodes, compensation at Z raised to 0.34 pF so that peaking stays under 1 dB. The mirrors were kept at 240 um2 (PMOS) and 180 um2 (NMOS) for offset rather than cut to 100 um2.
     - the R4 rows of ``review/review.toml`` (tz_ac.sp). ff_hot: PMOS mirror pole 54.3 MHz, NMOS 86.5 MHz, below the plan's 150 MHz (open, see below). peak_g10_db is 0.48 dB at ff_hot and 0.00 dB at fs_cold. At ss_cold the NMOS diode sits at 1.00 V and the PMOS diode 1.09 V below VDD (diodes.sp in the same target).
   * - R5
     - obuf followers with bulks on the rails run out of headroom at ss_cold and 3.0 V, and the stage gain falls to 0.62.
     - serious
     - Every obuf follower in a well tied to its source (isolated p-well for the NMOS).
     - the R5 rows of ``review/review.toml`` (obuf_sweep.sp, OUT over REF -/+ 0.3 V). Least Vds - Vdsat: 140 mV (MN6S) at ss_cold, 243 mV (MP5S) at sf_hot, every other device over 1 V. The function row holds at both corners (10.06 at ss_cold, 10.01 at sf_hot).
   * - R6
     - A 30 ohm gain switch puts 1.5 pF on OUT and pulls the output pole to 86 MHz.
     - serious
     - Switches sized for about 50 ohm at ss_cold; one gsw cell serves both taps, so the G50 switch is also near 50 ohm rather than 250 ohm.
     - the R6 rows of ``review/review.toml`` (obuf_ac.sp with rnet, both gsw cells and 2 pF). ss_cold: output pole 192 MHz, stage gain 0.953, gain error +0.34 % at gain 10 and -0.38 % at gain 50.
   * - R7
     - Output overload winds up the integrator, about 14 us to unwind.
     - serious
     - A clip hold in integ. Not built yet; it is on the pending list with the rule of the second review below.
     - the R7 rows of ``review/review.toml`` (overrange.sp), without the hold. Recovery to within 1 mV: 3.8 us at gain 10 and 2.8 us at gain 100 at tt, 4.1 us and 2.7 us at ss_cold. The servo crosses over near 100 kHz, so the unwinding is much faster than the plan assumed.
   * - R8
     - Supply current follows the correction through the fold.
     - minor
     - The fold is counted in the power table.
     - the R8 rows of ``review/review.toml``. 0.988 mA (2.96 mW) at sf_hot with split 0.65, 0.850 mA (3.06 mW) at fs_cold with split 0.13. The power row gives 3.07 mW at tt.

The present schematic
---------------------

``make review`` ran every row of ``review/review.toml`` and ``review/review_r3.toml`` on the present schematic (table in ``review/results/review.md``). It met 24 of 28 rows. The misses are plan budgets that no row of the specification depends on, and the overload recovery of R7:

* R1: Rinv at the servo null is 532 to 542 ohm (fs_cold, sf_hot) against the plan's 450 ohm. The raw offset stays inside the correction range at both skews.
* R4: the Z mirror poles are 53 MHz (PMOS) and 85 MHz (NMOS) at ff_hot against 150 MHz. Peaking is held to 0.38 dB at ff_hot by the lead resistor at Z.
* R7: recovery from overload takes 3.3 to 3.6 us (tt, ss_cold) with the one-sided hold, against the 2 us of the project's own row. The causes and the three attempts are in ``doc/failures.rst``.

The rest hold: the servo crosses over at 101 to 160 kHz with 67.6 to 71.6 degrees of margin (R2), the offset sigma at tt is 0.58 mV with every device mismatched and 0.45 mV with cmp and integ alone (R3), the least obuf margin is 145 mV (R5), the output pole is 185 MHz (R6), power is 3.35 to 4.05 mW (R8), and the gain-100 power-up offset is within 0.12 mV at 20 us with the hold in place (S1).

Review of the first cut
-----------------------

The first cut met every binding row, but only as a servo-corrected DC amplifier. These findings, and the runs that now cover them, are as follows. Bench figures come from the CI sign-off run with the core extracted (the README's run), headroom figures from ``make review`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - F1
     - In band the gain was 3.6 % low at 1 MHz at tt and 8.6 % low at ss_cold, and an 80 mV step was 2.3 % short 1 us after its edge. Integ's steering outputs loaded nodes A and B through the levers.
     - serious
     - Steering pair between diodes, ICP mirrored into A and ICN folded twice and mirrored out of B, both outputs cascoded. Followers MN1, MN4 and MP2 at L = 1 um.
     - ``band`` bench, core extracted: err_1m_pct -0.52 to -1.05 % (ss_cold), step_1us_pct -0.64 to -0.99 % (sf_hot), both within the 1.5 % rows at every corner. Headroom table below (``review/headroom.sp``).
   * - F2
     - At ss_cold the amplifier worked in band only within 0.1 V of vdd/2. At 1.35 V the steering device sinking ICN was in triode and the bandwidth fell to 0.22 MHz.
     - serious
     - B no longer carries the steering pair, only a cascoded mirror output. MP2 widened so that B keeps 0.39 V at vdd/2 - 0.2 V.
     - ``band`` bench, core extracted: bw_cm_mhz, the least of the three common-mode levels, is 28.0 MHz (ss_cold) to 47.2 MHz. Row f1_headroom: least Vds - Vdsat 47 mV (MNGO, vdd/2 - 0.2 V, ss_cold).
   * - F3
     - Benches read one best-case point and the function gain 4.9 us after the step.
     - serious
     - The band bench reads the fast path: gain at 1 MHz, peaking against it and the bandwidth over the common-mode range; the band_step bench reads the step 1 us after its edge.
     - ``band`` bench, rows band_err_1m and band_bw_cm; ``band_step`` bench, row band_step_1us.
   * - F4
     - The output range was not stated.
     - serious
     - The swing bench prints both ends of the range where the incremental gain stays within 1 %, and the README gives them with the input range at gain 10.
     - ``swing`` bench, rows swing_high and swing_low (at least 0.3 V either side). ss_cold: -0.42 to +0.61 V around REF.
   * - F5
     - A hand-written runner scraped logs and computed statistics.
     - serious
     - The review runs are rows of signoff configurations.
     - ``make review`` and ``make crossings`` call ``signoff run`` and copy its table.
   * - F6
     - Magic extracts no isolated-well junction and signoff's LVS refuses an isolbox.
     - serious
     - LVS runs on the core's schematic without its isolbox lines, and the simulated netlist gets the wells back as capacitors (``layout/add_wells.py``).
     - ``signoff/core.toml``. A 'tool:' row in ``signoff/pending`` says what is left.
   * - F7
     - Common-mode peaking of the instrumentation amplifier.
     - serious
     - posnull brings its Z node out as a pin, left open in single use, and the instrumentation amplifier places zpair (10 kohm and 0.35 pF in series) on each half's Z pin at every gain. The single amplifier's netlist and rows are unchanged. Networks outside posnull (a capacitor at the joined REF node, series resistors at the outputs) were tried first and did not help (``doc/inamp.rst``).
     - ``inamp`` and ``inamp_step`` benches, rows inamp_cm_peak_g10, _g50, _g100 and inamp_cm_step at the five corners, core extracted, CI sign-off run: common-mode peaking at most 0.18 dB (ff_hot, gain 10) and none at gains 50 and 100, step overshoot at most 7.8 % (ff_hot, gain 10), differential bandwidth at gain 10 at least 13.1 MHz (sf_hot).
   * - F8
     - Noise work after drawing would redo the core's layout.
     - minor
     - The core's noise terms were left as the fast-path repairs set them, and the core was drawn after.
     - ``noise`` bench, core extracted: 15.5 to 18.4 nV/rtHz (sf_hot) against the 15 nV/rtHz stretch row. A .noise run with each device's share at sf_hot gives 14.4 nV to the drawn core and 10.2 nV to the tz mirrors, so even a noiseless tz leaves 15.3 nV. Three attempts in tz (``doc/failures.rst``) reached 17.5 nV only by giving up the common-mode range, and none was kept.

Review of the Z pin and zpair
-----------------------------

Bringing Z out as a pin and placing zpair on it in the instrumentation amplifier changes the plan, so the change was reviewed in the same way, on its own description and the requirements. Runs are ``signoff sim`` runs of scratch decks (half circuits and the ``inamp`` bench), core extracted, other blocks from their sheets.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - Z1
     - zpair is in at every gain, so the instrumentation amplifier's differential bandwidth at gains 50 and 100 falls to about a quarter of a single posnull's (ff_hot, differential half circuit: 4.77 and 2.34 MHz against 17.6 and 9.16 MHz), and no row covered it.
     - serious
     - Rows inamp_bw_g50 (at least 2 MHz) and inamp_bw_g100 (at least 1 MHz), the gain-bandwidth product of the gain-10 row. The loss cannot be switched away, because without zpair the common-mode loop peaks 7.1 dB at gain 50 and 7.9 dB at gain 100 (ff_hot). A smaller network at gains 50 and 100 would gain about 30 % at most: 7 kohm and 0.25 pF gave 4.88 and 2.44 MHz at ss_cold, against 3.80 and 1.93 MHz with the drawn network, and less capacitance took the gain-100 peaking over 1 dB (0.2 pF behind 20 kohm: 1.67 dB).
     - ``inamp`` bench at ss_cold: 3.50 MHz at gain 50, 1.78 MHz at gain 100. Rows inamp_bw_g50 and inamp_bw_g100 at the five corners.
   * - Z2
     - The Z pin has no load limit. Capacitance on Z lowers the gain-10 bandwidth of a single posnull at ss_cold from 34.1 MHz to 26.0 MHz with 100 fF and 21.1 MHz with 200 fF, and about 230 fF fails the 20 MHz row. Peaking only falls (0.50 dB at ff_hot with nothing, 0.03 dB with 200 fF).
     - minor
     - The pin tables give at most 100 fF on Z in single use. The benches leave Z open beside the 30 fF wire estimate that tz already places at Z.
     - A scratch ``ac`` deck with a capacitor on Z at ss_cold and ff_hot.
   * - Z3
     - Notes in zpair and inamp still gave the 0.3 pF trial's values.
     - minor
     - Updated to the 0.35 pF network.
     - Read, ``cells/zpair.sch`` and ``spice/inamp.spice``.

These held: common-mode peaking at gain 10 at the supply crossings (0.21 dB at ff_hot and 3.0 V, 0.18 dB at ff_hot and 3.6 V, none at fs_cold and 3.0 V), differential peaking with zpair at gains 50 and 100 (at most 0.03 dB), a 200 mV common-mode step at ff_hot and gain 10 (4.6 % overshoot, against 5.2 % for 40 mV in the same deck), and the ``inamp_match`` operating point (a 400 us transient moved the offset by at most 1.8 uV on two samples at ss_cold, and the offset is read from the AC analysis's own operating point plot). A mismatch between the two zpair networks was estimated by hand only: 5 % at 1 MHz, where the common-mode loop has about 0.015 rad of phase, gives about 82 dB of rejection. The 30-sample rejection rows run on the kit's mismatch sections, which vary rppd and cap_cmim as well as the MOS devices.

Headroom and conductance at ss_cold
-----------------------------------

Vds - Vdsat (mV) and gds/gm of the devices on nodes A and B, the steering outputs and the mirror diodes, with REF and INP at vdd/2 + cm and the servo closed (``review/headroom.sp`` at ss_cold, 3.0 V, run by ``make review``). On the first cut MS2 sank ICN straight from B with 22 mV at cm = 0 and -164 mV at cm = -0.2 V. It now sits between diodes with about 1.5 V.

.. list-table::
   :header-rows: 1

   * - device (node)
     - cm -0.2 V
     - cm 0
     - cm +0.2 V
   * - MN1 follower (drain DP)
     - 454, 0.012
     - 253, 0.016
     - 54, 0.044
   * - MP2 follower (drain DN)
     - 149, 0.006
     - 349, 0.002
     - 551, 0.002
   * - MPCA cascode into A
     - 501, 0.005
     - 299, 0.006
     - 97, 0.015
   * - MPFO mirror under MPCA
     - 90, 0.011
     - 87, 0.012
     - 83, 0.013
   * - MNCB cascode out of B
     - 79, 0.033
     - 276, 0.022
     - 474, 0.021
   * - MNGO mirror under MNCB
     - 47, 0.044
     - 52, 0.041
     - 56, 0.039
   * - MT steering tail
     - 87, 0.022
     - 88, 0.022
     - 90, 0.022
   * - MPD and MND mirror diodes
     - 849 and 727
     - 849 and 727
     - 848 and 726

Node A sits at 2.15, 2.35 and 2.55 V and node B at 0.39, 0.59 and 0.79 V. The least margin is MN1 at vdd/2 + 0.2 V, where DP holds at 1.92 V, and that is where the common-mode bandwidth is lowest (28.0 MHz at ss_cold in the CI sign-off run, core extracted).

Open against the plan
---------------------

Two budgets of the plan are not met, although no row of the specification fails because of them. Both are on the pending list.

* Rinv is 532 to 542 ohm at the servo null (R1 rows, sf_hot and fs_cold), against 450 ohm. The followers now carry about 110 uA at L = 1 um for their output conductance, which costs gm. Followers at 1.25 times the width reach 436 ohm on the schematic (third of three attempts in ``doc/failures.rst``), but that means redrawing the core for a bandwidth that is already 34 MHz at ss_cold against 20 MHz, and it was not drawn.
* The Z mirror poles are 53 and 85 MHz at ff_hot (R4 rows), against 150 MHz. A trial on the first cut with 100 um2 mirrors reached 154 and 194 MHz, but the offset row then came to 3.9 mV at ss_cold, against 4 mV. At the same area, shorter and wider mirrors reach 127 and 161 MHz at best (three attempts in ``doc/failures.rst``). The mirrors stay as they are, and a 7 kohm lead resistor in series with Cz holds the peaking instead.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 50

   * - case
     - failing case
     - status
     - note
   * - 1
     - A clip hold that diverts all of the comparison pair's current locks the loop at power-up whenever the raw offset clips the output (gain 100 at tt, gain 10 at sf_hot, a SEN restart at gain 100).
     - built, one-sided
     - The hold never disconnects the pair from VC. In the blocked direction it takes away a rectified copy of the pair's current from a quarter-size replica, and only while the obuf clip sense says so. At the high clip the low sense loses its headroom at fs_cold and reads a clip too, so each side is enabled only while the other sense reads no clip. Without that gating the amplifier locked at 12 mV at fs_cold and gain 100 (first sign-off run of the hold). With it, the gain-100 power-up offset 20 us after power-up is -0.20 to +0.07 mV at the five corners (row powerup100_offset, CI sign-off run, core extracted).

Review of the specification as built
------------------------------------

A second review read the plan's section beyond the specification (readout modes and the driver's figures) against the netlists and results. Its findings G1 to G8 belong to circuits that are not built yet: the HOLD and PD modes and the wider output range. None of them has a run yet, and each is listed here with the run that must cover it once its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 40

   * - id
     - finding
     - status
     - run that must cover it
   * - G1
     - Hold step: a stopped comparison pair discharges onto VC at the HOLD edges, so the pair must keep running and be steered.
     - not built yet
     - hold_step bench at every corner, both edges, with signal and at both ends of the correction range
   * - G2
     - Droop: 0.05 mV at the input over 100 us allows 0.1 mV on VC, a leakage of about 4.5 pA on 4.5 pF (first written as 4.5 fA, corrected by H2). In HOLD only the capacitor, the steering gate, the SEN switches and the steering switches may touch VC.
     - not built yet
     - droop bench at ff_hot and sf_hot with mismatch samples
   * - G3
     - Held noise: a held sample carries the servo's whole kT/C-like variance, about 30 uV with 4.5 pF.
     - not built yet
     - held-noise estimate from .noise at every corner, stretch row
   * - G4
     - PD wake-up: the pair's mirror discharging while it drives VC takes 11 to 22 mV of correction.
     - not built yet
     - wake-up bench at every corner, PD entered under signal and at both ends of the correction range
   * - G5
     - Output range: Z saturates between about 1.0 and 1.9 V, so obuf alone cannot reach +/-0.8 V around REF.
     - not built yet
     - swing bench at every corner with the Vds - Vdsat of tz's and obuf's devices at both ends
   * - G6
     - Overload recovery at sf_hot: the hold must leave less than 3.4 mV of wind-up for 2 us.
     - not built yet
     - overrange bench
   * - G7
     - Linearity: 0.02% INL needs the incremental gain within about 0.3% over the range.
     - not built yet
     - INL figure from the swing bench's transfer
   * - G8
     - Supply rejection in HOLD is the raw 36 to 39 dB at 1 kHz.
     - not built yet
     - psrr bench once with HOLD high, printed

Review of the whole amplifier drawn
-----------------------------------

Once posnull was drawn whole, a review extracted it with wire resistance as well and found that the wires of the feedback network cost more gain than the specification allows (H1 to H3). A second reading of the planned repair found K1 to K5 before it was drawn. Each path figure below comes from ``layout/paths.py``, a nodal solve of the resistance extraction that stops at each rppd unit's Metal1: the kit's rppd model leaves rqrc/w (2.25 ohm for a 2 um unit) of each head to the extraction, so that much is taken off a path that ends on a unit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - H1
     - Wire resistance in the feedback network. On the first drawing REF reached R1 through 95 ohm and T9 and T49 their switches through 120 to 126 and 104 to 110 ohm, and gain 10 was 9.41 at tt (-5.87 %) on the resistance extraction.
     - serious
     - R1 at the REF pin, now a Metal2 pin on the left edge. T9 and T49 on TopMetal2 from rnet's taps to TopMetal1 plates on the switches, a full via array at every level. Budgets of 0.1 % of each resistor.
     - Rows ref_path_ohm, r2_path_g10_ohm, r2_path_g50_ohm, amplifier_gain_error and amplifier_gain_error_g50 of ``signoff/amplifier.toml``, on the resistance extraction. ``signoff sim``: 0.51, 2.27 and 2.30 ohm; gain error +0.41 % (gain 10) and -0.31 % (gain 50) at ss_cold, +0.37 % and -0.08 % at ff_hot. In the CI run of this landing the gain error at 10 is worst at sf_hot, +0.44 %, at the four corners of ``signoff/amplifier.toml``. The first drawing gave -5.31 % and -7.65 % at ss_cold (``benches/gain.sp`` on its resistance extraction).
   * - H3
     - INN's wires. The followers reached the R1/R2 node through 88 to 113 ohm, which adds to Rinv and costs bandwidth at every gain.
     - serious
     - The followers' sources climb to a TopMetal1 bus in the core (0.22 ohm in the core alone). rnet's R1/R2 node reaches it on one TopMetal1 strap.
     - Row inn_path_ohm: 0.97 ohm. Rows amplifier_bw_g10 and amplifier_bw_g100 (stretch) on the resistance extraction, ``signoff sim`` at ss_cold: 39.1 and 5.21 MHz.
   * - H2
     - The droop budget of G2 was written as 4.5 fA where 0.1 mV on 4.5 pF over 100 us is 4.5 pA.
     - minor
     - Corrected in G2 above and in the plan.
     - Belongs to the droop bench of the readout modes, not built yet.
   * - K1
     - ``signoff extract`` writes one file name for either extraction, so a resistance row could read the capacitance netlist, or the whole sign-off could slow down 3.6 times.
     - serious
     - The resistance extraction has its own make rule (``make wire-extraction``) and folder (``build/extracted/rc``). ``signoff/amplifier.toml``, ``make wiring`` and the REF fault use it, and ``signoff/posnull.toml`` keeps the capacitance files.
     - ``signoff/amplifier.toml``'s gain_rc bench at tt on the first drawing, extracted by the same rule: gain 9.41 at gain 10 (-5.87 %) and 45.93 at gain 50 (-8.14 %), the review's figures, so the rows read the resistance netlist (``signoff sim`` on a scratch checkout of that drawing).
   * - K2
     - 1 ohm from REF to R1 cannot be reached with the assembly's 3 x 3 arrays.
     - serious
     - ``layout/stacks.py`` fills every plate with cuts at the wider spacing of V1.b1 to V4.b1. REF leaves R1's pad on a Metal1 plate under a full Via1 array and runs out on Metal2 and Metal3.
     - ref_path_ohm 0.51 ohm.
   * - K3
     - gsw's own wiring added about 45 ohm, 0.5 % at gain 10, and a budget that ended at gsw's pins would not count it.
     - serious
     - The r2 paths run from the OUT pin's branch through the switch cell to the tap unit's Metal1, each finger's channel taking a share of 50 ohm by its width. gsw is drawn with A and B on Metal2 to Metal5 bands under TopMetal1 plates.
     - gsw alone: 0.59 ohm beyond its channels (52 ohm before, ``layout/paths.py --block gsw``). Rows r2_path_g10_ohm and r2_path_g50_ohm.
   * - K4
     - With R1 at its pin, a REF path narrowed back to signal width moves the gain by about 1 % only, so the gain row would not catch it.
     - serious
     - The path is a row of its own, and the layout fault ``tests/faults/ref_narrow.patch`` draws REF's way out as one 0.3 um Metal2 track.
     - On a patched copy ref_path_ohm reads 1.75 ohm against its 1 ohm limit (scratch build). The fault runs in CI.
   * - K5
     - The extraction uses the kit's typical wire figures, while the high-resistance variant and 85 C can double a path made of cuts.
     - minor
     - The datasheet states the spread beside each path.
     - Datasheet, wiring table.
   * - D1
     - Documents divided the gain-10 input range by G, quoted the servo deck's high crossover, and omitted INP's source limit, REF's effect on range and R2/R1 spread.
     - serious
     - Ranges withdrawn, crossover near 100 kHz, conditions added.
     - Capacitance extraction, no bench.

The same extraction shows the supply wiring as well. From the VDD pin to the devices' source terminals there are 47 to 89 ohm, and from the VSS pin 50 to 73 ohm (``layout/paths.py``'s solver, one terminal at a time). At ss_cold the supply current is 1.08 mA on the resistance extraction against 1.15 mA on the capacitance extraction, and the gain-10 bandwidth 39.1 MHz against 34.3 MHz (``signoff sim``, one operating point and the ``ac_rc`` deck on each). The rows of the specification are judged on the capacitance extraction, and the supply wiring is not yet drawn for resistance. It stays open on the pending list.
