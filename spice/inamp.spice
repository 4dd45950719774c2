* posnull instrumentation amplifier: two posnull amplifiers on a shared gain resistor
* The REF pins meet at RG, so the two R1 resistors in series form the 2 kohm gain resistor.
* No network is placed at RG: a capacitor there damps the common-mode loop only by raising
* the common-mode gain towards G (see doc/inamp.rst).
.subckt inamp VDD VSS INP INM OUTP OUTM IBIASP IBIASM G10 G50 SEN
xp VDD VSS INP RG OUTP IBIASP G10 G50 SEN posnull
xm VDD VSS INM RG OUTM IBIASM G10 G50 SEN posnull
.ends inamp
