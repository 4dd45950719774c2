* posnull top level
.subckt posnull VDD VSS INP REF OUT IBIAS G10 G50 SEN Z
xbias VDD VSS IBIAS PB PCAS NCAS VM bias
xcore VDD VSS INP INN DP DN VM SEN SH SL PB IBIAS VC VC core
xtz VDD VSS DP DN Z PCAS NCAS tz
xzcomp Z G10 VSS VDD zcomp
xobuf VDD VSS Z OUT SH SL PB IBIAS obuf

* feedback network and gain switches
xrnet REF INN T9 T49 OUT VSS rnet
xg10 T9 OUT G10 VDD VSS gsw
xg50 T49 OUT G50 VDD VSS gsw
.ends posnull
