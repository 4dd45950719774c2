* posnull instrumentation amplifier: two posnull amplifiers on a shared gain resistor
* The REF pins meet at RG, so the two R1 resistors in series form the 2 kohm gain resistor.
* In common mode R1 carries no current and each loop runs about 1.5 times faster than in a
* single posnull, so each Z pin gets zpair (10 kohm and 0.35 pF) to keep its margin.
.subckt inamp VDD VSS INP INM OUTP OUTM IBIASP IBIASM G10 G50 SEN
xp VDD VSS INP RG OUTP IBIASP G10 G50 SEN ZP posnull
xm VDD VSS INM RG OUTM IBIASM G10 G50 SEN ZM posnull
xzp ZP VSS zpair
xzm ZM VSS zpair
.ends inamp
