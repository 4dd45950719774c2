* tz stand-in for tests/test_wiring.py
.subckt tz VDD VSS DP DN Z PCAS NCAS
C1 Z VSS 20f
.ends tz
