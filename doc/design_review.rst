Design review
=============

The plan was reviewed before the first cut, and each fault found has its fix in the schematic. Every serious finding has a run in ``review/`` (``make review-rN``, results in ``review/results/RN.txt``) or a row of the sign-off. All figures below come from the schematic with estimated wire loads; nothing is extracted yet.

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
     - ``review-r1`` (range.sp, VC - VM swept from -0.6 to +0.6 V). sf_hot: raw offset -42.6 mV, range -181.8 to +115.4 mV, null at split 0.65. fs_cold: raw +118.7 mV, range -47.6 to +209.3 mV, null at split 0.13 with 48 mV to spare. Rinv at the null is 667 and 609 ohm, above the plan's 450 ohm (open, see below).
   * - R2
     - Settling assumed a slewing phase; at a 40 kHz crossover the error at 20 us is 1.4 mV at sf_hot.
     - serious
     - Crossover of at least 55 kHz at the slowest corner, phase margin checked at the fastest.
     - ``review-r2`` and the sign-off rows settle and stability_servo. sf_hot: crossover 93.7 kHz, margin 72.8 deg, error at 4, 10 and 20 us of 9.9, 2.55 and -0.0003 mV. fs_cold: 127.6 kHz, 71.2 deg, error at 20 us -0.0001 mV.
   * - R3
     - A degenerated comparison pair refers its load mismatch to the input multiplied by I/gm.
     - serious
     - Undegenerated PMOS pair in weak inversion at 0.2 uA a side (400 um2 per device), long load at low gm/Id (240 um2).
     - ``review-r3``, 30 samples at tt. Mismatch in cmp and integ only: sigma 0.45 mV. Every device: sigma 0.65 mV, mean -0.10 mV, band -2.06 to +1.85 mV. The offset row gives 2.27 mV at ss_cold, the worst corner, against 4 mV.
   * - R4
     - Z mirrors of 200 um2 put their poles near 62 to 92 MHz and 2 dB of peaking at ff_hot; the NMOS diode at 1.18 V at ss_cold.
     - serious
     - Single diodes, cascoded outputs with bias from replica diodes, compensation at Z raised to 0.34 pF so that peaking stays under 1 dB. The mirrors were kept at 240 um2 (PMOS) and 180 um2 (NMOS) for offset rather than cut to 100 um2.
     - ``review-r4`` (tz_ac.sp). ff_hot: PMOS mirror pole 54.3 MHz, NMOS 86.5 MHz, below the plan's 150 MHz (open, see below). peak_g10_db is 0.48 dB at ff_hot and 0.00 dB at fs_cold. At ss_cold the NMOS diode sits at 1.00 V and the PMOS diode 1.09 V below VDD (diodes.sp in the same target).
   * - R5
     - obuf followers with bulks on the rails run out of headroom at ss_cold and 3.0 V, and the stage gain falls to 0.62.
     - serious
     - Every obuf follower in a well tied to its source (isolated p-well for the NMOS).
     - ``review-r5`` (obuf_sweep.sp, OUT over REF -/+ 0.3 V). Least Vds - Vdsat: 140 mV (MN6S) at ss_cold, 243 mV (MP5S) at sf_hot, every other device over 1 V. The function row holds at both corners (10.06 at ss_cold, 10.01 at sf_hot).
   * - R6
     - A 30 ohm gain switch puts 1.5 pF on OUT and pulls the output pole to 86 MHz.
     - serious
     - Switches sized for about 50 ohm at ss_cold; one gsw cell serves both taps, so the G50 switch is also near 50 ohm rather than 250 ohm.
     - ``review-r6`` (obuf_ac.sp with rnet, both gsw cells and 2 pF). ss_cold: output pole 192 MHz, stage gain 0.953, gain error +0.34 % at gain 10 and -0.38 % at gain 50.
   * - R7
     - Output overload winds up the integrator, about 14 us to unwind.
     - serious
     - A clip hold in integ. Not built yet; it is on the pending list with the rule of the second review below.
     - ``review-r7`` (overrange.sp), without the hold. Recovery to within 1 mV: 3.8 us at gain 10 and 2.8 us at gain 100 at tt, 4.1 us and 2.7 us at ss_cold. The servo crosses over near 100 kHz, so the unwinding is much faster than the plan assumed.
   * - R8
     - Supply current follows the correction through the fold.
     - minor
     - The fold is counted in the power table.
     - ``review-r8``. 0.988 mA (2.96 mW) at sf_hot with split 0.65, 0.850 mA (3.06 mW) at fs_cold with split 0.13. The power row gives 3.07 mW at tt.

Open against the plan
---------------------

Two budgets of the plan are not met, although no row of the specification fails because of them. Both are on the pending list.

* Rinv is 540 to 716 ohm over the five corners at the operating point (``review-r4``, diodes.sp; 716 ohm at ff_hot), against 450 ohm. M1 and M2 carry 87 to 114 uA at gm/Id near 8. A trial of signoff sim runs (offset, ac and the review decks) on a scratch copy of the schematic netlists, with M1 and M2 at 34 and 85 um, M3 and M4 at 340 and 100 um and 1.0 kohm levers gave 375 to 500 ohm, with the servo null moved towards the middle of its range. It is not in the design.
* The Z mirror poles are 54 and 87 MHz at ff_hot (R4), against 150 MHz. The same trial with 100 um2 mirrors reached 154 and 194 MHz, but the offset row then came to 3.9 mV at ss_cold, against 4 mV. The schematic keeps the larger mirrors and pays with Cz, so gain-10 bandwidth is 31 MHz at ss_cold.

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
     - not built yet
     - posnull has no hold yet, so the lock cannot occur. The hold must be one-sided: at the high clip it may only block current that raises INN, at the low clip only current that lowers it. It comes with a power-up run at gain 100 that checks the absolute offset. Without the hold the amplifier powers up at gain 100 with its output clipped at first and settles to -0.05 mV at tt, -0.12 mV at sf_hot and -0.06 mV at fs_cold by 20 us (``review-s1``, powerup100.sp).
