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
