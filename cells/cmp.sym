v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
T {VDD} -10 -118 0 0 0.2 0.2 {}
L 4 0 140 0 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VSS} -10 106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
T {INP} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in}
T {INN} -75 -46 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=EP dir=out}
T {EP} 75 -86 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SH dir=in}
T {SH} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SL dir=in}
T {SL} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=PB dir=in}
T {PB} -75 74 0 0 0.2 0.2 {}
T {@symname} -80 -154 0 0 0.25 0.25 {}
T {@name} 50 -154 0 0 0.25 0.25 {}
