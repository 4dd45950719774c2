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
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=Z dir=in}
T {Z} -75 -46 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
T {OUT} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=SH dir=out}
T {SH} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=SL dir=out}
T {SL} 75 34 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PB dir=in}
T {PB} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=NB dir=in}
T {NB} -75 34 0 0 0.2 0.2 {}
T {@symname} -80 -114 0 0 0.25 0.25 {}
T {@name} 50 -114 0 0 0.25 0.25 {}
