v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
T {VDD} -10 -98 0 0 0.2 0.2 {}
L 4 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VSS} -10 86 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VC dir=inout}
T {VC} 75 -66 0 1 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VM dir=in}
T {VM} -75 -66 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ICP dir=out}
T {ICP} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ICN dir=out}
T {ICN} 75 14 0 1 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SEN dir=in}
T {SEN} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PB dir=in}
T {PB} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=NB dir=in}
T {NB} -75 54 0 0 0.2 0.2 {}
T {@symname} -80 -134 0 0 0.25 0.25 {}
T {@name} 50 -134 0 0 0.25 0.25 {}
