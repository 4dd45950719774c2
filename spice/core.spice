* posnull core: input buffer, comparison pair and integrator (drawn as one block)
.subckt core VDD VSS INP INN DP DN VM SEN PB NB
xibuf VDD VSS INP INN DP DN A B PB NB ibuf
xcmp VDD VSS INP INN VC PB cmp
xinteg VDD VSS VC VM A B SEN NB integ
.ends core
