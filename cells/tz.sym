v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
T {VDD} -10 -78 0 0 0.2 0.2 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} -10 66 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=DP dir=in}
T {DP} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=DN dir=in}
T {DN} -75 -26 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=Z dir=out}
T {Z} 75 -6 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PCAS dir=in}
T {PCAS} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=NCAS dir=in}
T {NCAS} -75 54 0 0 0.2 0.2 {}
T {@symname} -80 -114 0 0 0.25 0.25 {}
T {@name} 50 -114 0 0 0.25 0.25 {}
