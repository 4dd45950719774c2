* subcircuit headers of the cells, bodies left out (a test input)
.subckt core VDD VSS INP INN DP DN VM SEN SH SL PB NB EP VC
.ends core
.subckt tz VDD VSS DP DN Z PCAS NCAS
.ends tz
.subckt zcomp Z G10 VSS VDD
.ends zcomp
.subckt obuf VDD VSS Z OUT SH SL PB NB
.ends obuf
.subckt bias VDD VSS NB PB PCAS NCAS VM
.ends bias
.subckt rnet REF INN T9 T49 OUT VSS
.ends rnet
.subckt gsw A B G VDD VSS
.ends gsw
.subckt integ VDD VSS VC VM ICP ICN SEN PB NB
.ends integ
