* obuf stand-in for tests/test_wiring.py
.subckt obuf VDD VSS Z OUT SH SL PB NB
C1 Z VSS 30f
C2 OUT VSS 100f
.ends obuf
