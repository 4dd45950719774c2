* posnull stand-in for tests/test_wiring.py
.subckt posnull VDD VSS INP REF OUT IBIAS G10 G50 SEN Z
C1 Z VSS 100f
C2 Z OUT 20f
C3 INN VSS 400f
C4 INN a 50f
C5 OUT VSS 500f
.ends posnull
