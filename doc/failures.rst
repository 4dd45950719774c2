Design failures
===============

Each entry is a failure met while designing posnull on the schematic, with its cause and the fix that is now in the design. The figures come from ngspice or signoff sim runs of the named bench on the schematic netlists as they stood at the time, not on the committed design, whose figures are in the README.

Bias node shorted to a follower source
--------------------------------------

The first whole-amplifier operating point drew 38 uA in the 20 uA reference diode. The source node of the NMOS follower in ibuf was named ``nB`` and the NMOS bias line ``NB``, and SPICE names are not case sensitive, so the two were one net. The follower's source now is ``SB`` (and ``SA`` on the PMOS side). Inner nets of a cell are never told apart by case alone.

Feedback string open
--------------------

The first closed-loop run had the output 0.4 V away from REF. A scratch netlist wrote the 9 kohm section as ``l={9*7.5}u``, which ngspice reads as 67.5 m, so the feedback resistance was enormous. The network is now typed out by ``cells/rnet.py`` as 100 separate units of one geometry, and ``tests/test_rnet.py`` checks the tap positions.

Transimpedance mirrors out of saturation
----------------------------------------

With the first cascode biases the output devices of both tz mirrors sat at 0.2 to 0.3 V of drain-source voltage, the mirrors copied 0.87 of their input and the output sat 0.46 V off. The cascode bias lines were moved so that the mirror outputs have room.

Systematic offset from the two mirrors
--------------------------------------

With the mirrors in saturation, the PMOS and NMOS mirrors still copied with different ratios, because each output device saw a drain voltage far from its diode's. The difference is a current that the feedback must supply through R2, and it came to 1 to 2 mV of input offset, 2.1 mV at ss_cold. PCAS and NCAS now come from a stack of two diodes that replicate the mirror diode and the cascode at the same current density, so each mirror output sits at its diode voltage. The mean offset fell to about 0.2 mV at every corner.

Offset spread over the limit at tt
----------------------------------

The first 30-sample run gave a sigma of 1.04 mV and a mean plus 3 sigma of 4.1 mV at tt. Runs with mismatch in one cell at a time put 0.74 mV on the comparison pair and its load and 0.58 mV on the tz mirrors. The pair grew from 160 to 400 um2 per device, its load from 60 to 240 um2, and the mirrors to 240 um2 (PMOS) and 180 um2 (NMOS). The sigma is now 0.65 mV at tt and 0.75 mV at ss_cold.

Peaking after the larger mirrors
--------------------------------

The larger mirrors lowered their poles and the gain-10 response peaked by 2.6 dB at ff_hot. The compensation capacitor at Z grew from 0.22 to 0.34 pF, which brings the peaking to 0.5 dB and the ss_cold bandwidth to 31 MHz on the schematic.

Operating point lost in one mismatch sample
-------------------------------------------

At ss_cold (sample 17) and ff_hot (sample 28) the operating point failed with a singular matrix at an inner node of an rppd unit, and the offset row was not measured. The resistors' self-heating node is nearly floating. A shunt of 1 Tohm on every node (``rshunt=1e12`` in the sign-off options) lets every sample converge, and it is far above the 100 Mohm of the integrator node.

Servo loop gain read through a 1 F injection capacitor
------------------------------------------------------

The stand-in test of the servo bench, an ideal integrator with a known 51.8 degree phase margin, read 59.6 kHz and -360 degrees. The 1 F injection capacitor made the small-signal matrix too ill-conditioned above a few kilohertz. The capacitor is now 1 uF, still far below the integrator node's impedance at 10 Hz, and the stand-in reads its known answer. The transistor-level figures did not move.

Operating point dependent on instance order
-------------------------------------------

While the sheets were drawn, a netlist with the same devices in another order failed to find the fs_cold operating point of the ac bench (every node NaN), and the reference order converged. The sheets keep the instances in the order of the simulated netlist. With the present sizes and options, every cell's devices in reverse order still converge at fs_cold and tt, with or without the 1 Tohm shunt, and give the same bandwidth to four digits, so the cause was not found. A failed operating point voids the run in the sign-off, so it cannot pass unseen.

Steering outputs in triode at the slow corner
---------------------------------------------

The first cut lost 8.6% of its gain at 1 MHz at ss_cold (band bench, -8.6 % err_1m_pct) and collapsed to 0.15 MHz of bandwidth with REF and INP at vdd/2 - 0.2 V. The headroom table (review/headroom.sp at ss_cold) showed why: MS2 sank ICN straight out of node B with 22 mV of Vds - Vdsat at vdd/2 and -164 mV at vdd/2 - 0.2 V, so its 78 to 917 uS of output conductance loaded B through the 1.6 kohm lever. The steering pair now works between diodes near the rails. Its ICP side is mirrored into A and its ICN side is folded twice and mirrored out of B, and both outputs are cascoded. The cascode biases come from a diode at the cascode's density above an 8.5 kohm rppd, which leaves about 0.17 V across each mirror output. The fixed 30 uA level-shifter sources went, because the steering tail now supplies the standing current too. First attempt on the scratch netlist: err_1m_pct went from -8.6 % to -2.3 % at ss_cold and the common-mode bandwidth to 36 MHz.

Follower output conductance
---------------------------

With the steering outputs cascoded, the rest of the in-band loss was the followers' own gds/gm (2.7 % for MN1, 1.8 % for MN4, 0.8 % for MP2 at ss_cold). Second attempt: MN1, MN4 and MP2 moved from L = 0.5 um to 1 um at the same or a larger W/L (MN1 80/1, MN4 240/1, MP2 200/1). MP2 grew to 200 um so that its Vsg falls and node B keeps 0.39 V at vdd/2 - 0.2 V. err_1m_pct came to -0.98 % at ss_cold and -0.70 % at tt (scratch netlist).

Peaking after the follower change
---------------------------------

The larger followers put more capacitance on DP and DN and lowered Rinv, and the gain-10 response then peaked by 2.8 dB at ff_hot (ac bench). Growing Cz alone needed 21 um x 21 um to bring the peaking under 1 dB, and ss_cold then gave 19.3 MHz. A 7 kohm rppd in series with a 16 um x 16 um Cz puts a zero near 60 MHz against the mirror poles: 0.2 dB of peaking at ff_hot with 30 MHz at ss_cold.

Low-clip sense tripped at the high clip
---------------------------------------

The first clip sense mirrored the current of an eighth finger of MN6 through a small PMOS diode. At the high clip node D rises to about 2.3 V and the diode sat at the same voltage, so the sense finger lost its Vds, its current stopped and the low-clip hold came on at the high clip as well. The sense diodes are now wide (weak inversion, about 0.6 V), which leaves the sense fingers 0.4 V at the opposite clip. The high-clip side had the same fault at the low clip and got the same fix.

Clip hold by switching the pair output
--------------------------------------

The first hold opened the path from the comparison pair to VC with transmission gates and let the allowed direction through MOS diodes. It held VC - VM to 0.1 mV over a 10 us overload, but three things went wrong. The pair output rose to about 2.3 V while it was disconnected, and its 40 fF dumped 9.5 mV onto VC - VM at release. The diodes needed their full Vgs before they conducted, so a correction in the allowed direction stalled. The operating point failed at sf_hot, fs_cold and ff_hot, because the logic around the loop left VC without a DC path during the solver's stepping. The hold now never disconnects VC (next entry).

Replica hold and its residual
-----------------------------

The hold that stays cancels the pair's current in the blocked direction with a rectified replica: a second pair on INP and INN (and a third with the inputs crossed) feeds a diode that takes only one sign, and a mirror of that diode, enabled by the clip sense, takes the same current away from VC. A replica at a quarter of the pair's size left 14 to 30 % of the wind-up, because its tail is not an exact quarter. On the scratch netlist (overrange bench at tt), a full-size replica left about 6 mV of VC - VM but put 1 pF more on INP and INN, and the gain-10 peaking at ff_hot rose from 0.3 to 0.78 dB. The quarter-size replica was kept. Even with no wind-up at all, recovery is held back by the comparison pair's own load mirror: after 10 us at full imbalance its 240 um2 diode takes about 1 us to come back, and meanwhile the pair drives VC the wrong way. The overrange_recovery row (at most 2 us) stays open with these three attempts on record.

Power-up lock at fs_cold
------------------------

The first sign-off run with the replica hold gave a gain-100 power-up offset of 12.05 mV at fs_cold, still there after 60 us (powerup100 bench). The raw offset clipped the output high, and at the high clip node D of obuf rose to 2.82 V while the low-clip sense diode sat at 2.85 V, so the low sense finger lost its Vds and SL read a low clip as well. Both halves of the hold were then on, which is the two-sided hold that the review warned about. Each half is now enabled only while the other sense reads no clip (MGH and MGL in cmp), and the powerup100 bench then gives -0.11 mV at fs_cold, on the schematic (signoff sim) and in the CI sign-off run with the core extracted alike.

Circuit fault moved out of the drawn core
-----------------------------------------

The planted servo-polarity fault swapped the pair's gates in cmp.sch. Once the core is simulated from its layout, a change to that sheet no longer reaches the simulated netlist, so the fault would not be caught. The circuit fault now mislabels the gate of MNO in tz, a sheet that is still simulated as drawn, and the layout has its own fault.

Servo bench loaded by a second core
-----------------------------------

Once the core had its pair output (EP) and integrating node (VC) on separate pins, the first open-loop servo bench loaded EP with a second core instead of a second integrator. It read 17.8 dB of loop gain at 10 Hz where the closed amplifier has about 70 dB (signoff sim, servo bench at tt). The second core's own buffer and pair were live, and their currents reached VM, the steering reference. The bench now loads EP with a second integ cell, as before, and reads 70.7 dB and 68.5 degrees at tt with the core extracted.

Gain-100 bandwidth held back by the gain-10 capacitor
-----------------------------------------------------

With one 0.38 pF Cz for every gain, gain 100 reached 2.13 MHz at sf_hot against the 5 MHz stretch row. The gain-100 loop sees about ten times the feedback resistance of gain 10, so it keeps its margin with far less capacitance. The compensation moved out of tz into its own cell, zcomp: 0.12 pF at every gain and 0.25 pF more switched in by G10. The first cut gave each capacitor its own 7 kohm lead resistor, which moved the lead zero up and raised the gain-10 peaking at ff_hot from 0.42 to 0.95 dB (ac bench, signoff sim, core extracted). One lead resistor now sits ahead of both capacitors, and the peaking is back to 0.51 dB. Gain 50 also runs on the small capacitor (0.20 dB of peaking at ff_hot), so the switch follows G10 alone, and a small PMOS ties the switched capacitor's bottom plate to its top plate at gains 50 and 100 so that no node floats. bw_g100 is now 6.70 MHz at ss_cold.

Instrumentation amplifier ringing in common mode
------------------------------------------------

The first instrumentation amplifier joined the REF pins of two posnull cells and added nothing else. Each output peaked 3.4 to 7.9 dB in common mode and a 40 mV common-mode step overshot by 65 to 95 % (``inamp`` and ``inamp_step`` benches, five corners, core extracted), because in common mode R1 carries no current and each loop sees R2 + Rinv instead of R2 + G Rinv (review F7). A capacitor at the joined REF node, a series resistor at each output and other networks outside posnull did not help (``doc/inamp.rst``). posnull now brings its Z node out as a pin, and the instrumentation amplifier places zpair there. With 0.3 pF in zpair the common-mode peaking was at most 0.50 dB, but the step still overshot 11.1 % at ff_hot and gain 10, so zpair has 0.35 pF (7.8 %).

Noise at 1 MHz above its stretch row
------------------------------------

noise_1m stands at 18.4 nV/rtHz at sf_hot against the 15 nV/rtHz stretch row. A .noise run of the whole amplifier with every device's share (noise bench netlist, sf_hot, core extracted) puts 14.4 nV on the drawn core (followers, level-shifter resistors RA and RB, steering fold), 10.2 nV on the four tz mirror devices, 4.5 nV on the feedback network (R1 parallel R2 alone is 4.3 nV) and 3.0 nV on bias. Without any tz noise at all, the rest is still 15.3 nV, so the row cannot be met with changes in tz, obuf and rnet alone. Three attempts in tz, each run at sf_hot for noise and at ss_cold with REF and INP at 1.7 V and 1.3 V for headroom (scratch copies of the noise bench netlist):

1. Source degeneration of all four mirror devices with about 0.5 kohm of rppd: 17.8 nV/rtHz at sf_hot, 16.1 at ss_cold. The drain of the NMOS follower MN1 keeps 140 mV at 1.7 V (165 mV before).
2. About 1 kohm of degeneration: 17.5 nV/rtHz at sf_hot, and MN1 is left with 87 mV at 1.7 V and MP2 with 164 mV at 1.3 V, which takes the common-mode range that band_bw_cm needs.
3. Mirrors at half the width (higher overdrive, lower gm) with 0.5 kohm of degeneration: 17.5 nV/rtHz, and MN1 is left with 59 mV.

None was kept, because each costs the headroom that the common-mode range at ss_cold depends on for at most 5 % of noise. Meeting the row needs the core's noise lowered (the level-shifter sources and followers in ibuf), which means a change of the drawn core with its DRC, LVS and extraction, and the core has no headroom for the degeneration it would take (review F8). The row stays open with its best figure.

Z mirror poles below the plan's budget
--------------------------------------

The plan asks for the tz mirror poles above 150 MHz. At ff_hot they are 53 MHz (PMOS) and 85 MHz (NMOS) with 240 um2 and 180 um2 devices (review/tz_ac.sp, schematic). Three attempts, the later two on a scratch copy of the tz_ac netlist at ff_hot:

1. Mirrors at 100 um2 met the poles but took the offset row to 3.9 mV at ss_cold (an earlier schematic run, in the README of that cut).
2. The same area at half the length (PMOS 240/1, NMOS 120/1.5): 93.5 and 152 MHz.
3. PMOS at a quarter of the length (480/0.5): 127 and 161 MHz.

At the area that the offset row needs, the PMOS mirror stays under 150 MHz, and the higher gm/Id of the shorter devices raises their share of the noise at 1 MHz. The mirrors were kept, and the peaking that the budget protects is held by the 7 kohm lead resistor at Z instead (0.51 dB at ff_hot, limit 1 dB).

Rinv above the plan's budget
----------------------------

The plan asks for Rinv, 1/(gm1 + gm2) of the followers at the servo null, of at most 450 ohm so that the gain-10 pole reaches its target. It is 542 ohm at sf_hot (review/range.sp, schematic). Three attempts on a scratch copy of that netlist at sf_hot, changing MN1 and MP2 alone:

1. Both at twice the width: 278 ohm, with the supply current up from 1.12 to 1.31 mA, because the class-AB loop sets the followers' Vgs and wider devices carry more current at it.
2. Both at L = 0.5 um: 256 ohm, and the servo null moves from 45 to 88 mV, which returns the followers' output conductance loss in band (the entry on follower output conductance above).
3. Both at 1.25 times the width (MN1 100/1, MP2 250/1): 436 ohm with 1.17 mA.

The third attempt meets the budget on the schematic, but it was not drawn: it means redrawing the core's ibuf row and its isolated well, and the budget exists for the gain-10 bandwidth, which is 34 MHz at ss_cold against its 20 MHz row. The budget stays open with 542 ohm.

Sheets and drawing with different finger counts
-----------------------------------------------

When the other blocks were drawn, a comparison of the drawn finger counts with the sheets showed that the core had been drawn with twice the fingers of its sheet on many devices (MN1 8 against 4, MPCA 24 against 10, the integrator mirrors 12 against 6), and that cmp.sch lacked the four dummies of the comparison quad. signoff's LVS passed all the same, because it compares w and l after merging parallel devices, and it drops a device whose terminals are all on one net. The sheets of ibuf, cmp and integ now carry the drawn finger counts and the dummies MPD1 to MPD4 (all terminals on T), so that a schematic simulation and the drawing describe the same devices.

Via arrays in the assembly
--------------------------

The first posnull drawing failed DRC on V3.b1, M4.c1, V3.c1 and V3.c, all at the top level's own vias: power stubs got 4 x 2 arrays at the minimum pitch, which V3.b1 forbids for arrays of more than three rows and columns, the exit tracks stopped at the trunk's centre line, and the trunks stopped 0.3 um past their last via. The assembly now puts at most three vias a side at 0.45 um pitch with 0.1 um of enclosure, runs each exit track across its whole trunk, and ends each trunk half a stub width plus 0.05 um past its last landing. DRC is clean.

Digital wires across INN and Z
------------------------------

The first trunk order put SEN left of INN in the routing channel. The core's INN stub then crossed the SEN trunk on Metal4, and the assembly's crossing check stopped the drawing. INN then took the leftmost trunk (it has since left the channel for a TopMetal1 strap, see below) and Z the rightmost, so that the left column's stubs reach INN and the right column's reach Z without crossing any trunk. G10 and G50 come from the right and still cross the trunks to their right, so their trunks sit away from Z and the check confirms that no G10 or G50 stub meets Z's trunk.

Whole amplifier over its area target
------------------------------------

The whole amplifier was 275 um x 289 um (79,400 um2) when first drawn, and is 272.9 um x 290.9 um (79,372 um2) since the feedback network was drawn for resistance, against a target of 50,000 um2. The leaves' own outlines add up to 45,500 um2, of which the core is 26,100 um2, so the target leaves only 4,500 um2 for the routing channel, the pin strip and the substrate ring. First attempt: every leaf other than the core and rnet in one right-hand column, 275 um x 311 um (85,400 um2). Second attempt: bias moved above the core, where it also sits next to the core's PB and VM pins, 79,400 um2. A smaller block needs smaller leaves: the row engine leaves a channel under every row and a spine column beside every block. No third arrangement was drawn. Putting bias beside rnet under the core would take the left column from 265 um to 224 um, but the right column (gain switches, obuf, tz and zcomp) is 254 um high, so the block would shrink by about 4 % (to about 75,600 um2, estimated from the outlines and not drawn), and moving the exit strip into the gaps between blocks would save about 15 um of height for 8 um more in the left column's gap. Neither comes near 50,000 um2, which is 1.1 times the leaves alone. The target stays open on the pending list.

KLU solver and the servo bench
------------------------------

To shorten CI with the larger extracted netlist, the sign-off options chose ngspice's KLU solver, which ran the ac bench at tt in 85 s against 120 s with the same figures. In the CI run that followed, the servo bench found no operating point at tt and ss_cold: dynamic and true gmin stepping and source stepping failed, the transient fallback settled on a state with -33 dB of loop gain, and the stability_servo row had no value. The same deck with ngspice's own solver converges by dynamic gmin stepping at both corners (67.2 deg at ss_cold). KLU also took 5,035 Newton iterations against 1,344 for the transient operating point of inamp_range and has no noise analysis. The options went back to ngspice's own solver for every bench.

KLayout runs side by side
-------------------------

In the same CI run the tz fault's build failed before it drew anything: the kit's PCell library writes a preprocessed module to a fixed name in the temporary folder and removes it once loaded, and signoff built the two circuit faults at once, so one KLayout run lost the file that the other had removed. Every KLayout run of the build now gets a temporary folder inside its own checkout (layout/layout.mk).


Gain lost in the feedback network's wires
-----------------------------------------

The first drawing of the whole amplifier met every row on Magic's capacitance extraction, which has no wire resistance. Extracted with resistance, REF reached R1 through 93 ohm of 0.3 um Metal3 and Metal4 with single vias, the output stage reached T9 and T49 through 149 and 132 ohm beyond the switches' channels, counting the switch cell's own wiring, and the followers reached the R1/R2 node through 81 ohm (``layout/paths.py`` on that extraction). On that extraction the gain was 9.41 at gain 10 (-5.87 %) and 45.93 at gain 50 (-8.14 %) at tt, against the specification's 1.5 % (``signoff sim`` of ``signoff/amplifier.toml``'s gain_rc bench on a scratch checkout of that drawing), and -5.31 % and -7.65 % at ss_cold (``benches/gain.sp`` on the same extraction). The nets that carry the feedback current now leave the routing channel. R1 sits at a Metal2 REF pin on the left edge, INN runs on TopMetal1 from rnet to a bus over the core's followers, T9 and T49 run on TopMetal2 to TopMetal1 plates on the gain switches, every level of every stack has a full via array, and each figure is a row of ``signoff/amplifier.toml`` on the resistance extraction. The paths came to 0.51 ohm (REF), 0.97 ohm (INN), 2.27 ohm (gain 10) and 2.30 ohm (gain 50), and the gain error to +0.41 % and -0.31 % at ss_cold (``signoff sim`` of the ``paths`` and ``gain_rc`` benches).

Gain switch wiring against its capacitance
------------------------------------------

gsw alone added 52 ohm beyond its channels between A and B. Metal2 and Metal3 straps of 0.5 um over every source and drain strip, with the fingers turned to run along x, brought that to 0.58 ohm but put 113 fF between A and B, and 0.3 um straps still gave 0.63 ohm and 77 fF, because the straps of the two nets alternate at 0.28 um. Via1 only on each net's own half of the finger with plates from Metal2 up gave 0.49 to 0.51 ohm and 27 to 32 fF, but with the fingers along x the cell grew to 25.6 um x 34.9 um and two of them would have made the right column taller than the left. The cell keeps upright fingers with A on the upper half and B on the lower half of every finger, Metal2 to Metal5 bands over each half and TopMetal1 plates above: 0.59 ohm and 32 fF, in 37.0 um x 19.7 um (``layout/paths.py --block gsw`` and the capacitance extraction of gsw alone). The separate thick-oxide areas of the first version failed TGO.e and the inverter's tie failed NW.f1; one thick-oxide area now covers both devices of the inverter.

INN bus over the followers
--------------------------

The core's followers reached its INN pin through 40 ohm. Full Metal2 to Metal5 plates over both followers brought that to 0.17 ohm but added 58 fF to INN. Strips of 0.8 um above each source strip, stacked to a TopMetal1 bus, give 0.22 ohm for 42 fF, and they were kept (``layout/paths.py --block core`` on the core's resistance extraction, capacitance from its capacitance extraction). The first source strip of each follower sits under the row's own drain and gate stubs and reaches its neighbours through the source comb, so its terminal is the worst at 0.33 ohm.
