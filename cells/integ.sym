v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {VDD} -10 -58 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} -10 46 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VC dir=inout}
T {VC} 75 -46 0 1 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VM dir=in}
T {VM} -75 -46 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=ICP dir=out}
T {ICP} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=ICN dir=out}
T {ICN} 75 34 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SEN dir=in}
T {SEN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=NB dir=in}
T {NB} -75 34 0 0 0.2 0.2 {}
T {@symname} -80 -94 0 0 0.25 0.25 {}
T {@name} 50 -94 0 0 0.25 0.25 {}
