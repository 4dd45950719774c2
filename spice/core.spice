* posnull core: input buffer, comparison pair and integrator (drawn as one block)
* EP, the comparison pair's output, and VC, the integrating node, are joined one level up.
* Keeping them apart at the core's pins lets the servo bench break the loop in the drawn core.
.subckt core VDD VSS INP INN DP DN VM SEN SH SL PB NB EP VC
xibuf VDD VSS INP INN DP DN A B ibuf
xcmp VDD VSS INP INN EP SH SL PB cmp
xinteg VDD VSS VC VM A B SEN PB NB integ
.ends core
