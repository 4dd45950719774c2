* zcomp stand-in for tests/test_wiring.py
.subckt zcomp Z G10 VSS VDD
C1 Z VSS 10f
.ends zcomp
