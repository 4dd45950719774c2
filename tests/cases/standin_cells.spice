* Behavioural stand-ins for the leaf cells, used only to test the servo bench's measurement.
* The offset loop becomes an ideal integrator gm/(s C) with one extra pole at gm/(2 pi C),
* so its phase margin is 51.8 degrees at a crossover of 0.786 gm/(2 pi C).
.param servo_gm=10u servo_c=10p

.subckt bias VDD VSS NB PB PCAS NCAS VM
vvm VM VSS 1.2
.ends bias

.subckt cmp VDD VSS INP INN EP SH SL PB
gpair VM_REF EP INP INN {servo_gm}
vref VM_REF VSS 1.2
rout EP VM_REF 1g
.ends cmp

.subckt integ VDD VSS VC VM ICP ICN SEN PB NB
cint VC VM {servo_c}
gsteer VSS ICP VC VM 1m
.ends integ

* INN follows INP plus 40 mV less the steering, through one pole at gm/(2 pi C)
.subckt ibuf VDD VSS INP INN DP DN ICP ICN
rsteer ICP one 1k
vone one VSS 1
bpre pre VSS v = v(INP) - 0.04 + v(ICP) - 1
rpole pre slow {1/(2*3.14159265*servo_gm/(2*3.14159265*servo_c))/1n}
cpole slow VSS 1n
einn INN VSS slow VSS 1
.ends ibuf

.subckt tz VDD VSS DP DN Z PCAS NCAS
rz Z VSS 1k
.ends tz

.subckt zcomp Z G10 VSS VDD
cz Z VSS 1p
.ends zcomp

.subckt obuf VDD VSS Z OUT SH SL PB NB
eout OUT VSS Z VSS 1
.ends obuf

.subckt rnet REF INN T9 T49 OUT VSS
rnet T9 T49 1k
.ends rnet

.subckt gsw A B G VDD VSS
rsw A B 1meg
.ends gsw

.subckt core VDD VSS INP INN DP DN VM SEN SH SL PB NB EP VC
xibuf VDD VSS INP INN DP DN A B ibuf
xcmp VDD VSS INP INN EP SH SL PB cmp
xinteg VDD VSS VC VM A B SEN PB NB integ
.ends core
