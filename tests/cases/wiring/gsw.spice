* gsw stand-in for tests/test_wiring.py
.subckt gsw A B G VDD VSS
C1 B VSS 60f
C2 A VSS 5f
.ends gsw
