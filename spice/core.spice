* posnull core: input buffer, comparison pair and integrator (drawn as one block)
.subckt core VDD VSS INP INN DP DN VM SEN SH SL PB NB
xibuf VDD VSS INP INN DP DN A B ibuf
xcmp VDD VSS INP INN VC SH SL PB cmp
xinteg VDD VSS VC VM A B SEN PB NB integ
.ends core
