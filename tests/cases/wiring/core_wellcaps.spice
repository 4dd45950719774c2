* core stand-in for tests/test_wiring.py
.subckt core VDD VSS INP INN DP DN VM SEN SH SL PB NB EP VC
C1 INN VSS 362f
.ends core
