v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zcomp: compensation at Z, most of it switched in at gain 10 only} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {Lead resistor and capacitors} -60 -260 0 0 0.3 0.3 {}
T {Switches} 740 -260 0 0 0.3 0.3 {}
T {7 kohm lead zero near 60 MHz against the mirror
poles, peaking under 1 dB at ff_hot, gain 10} 150 -140 0 0 0.2 0.2 {}
T {0.12 pF, always in: gains 50 and 100 see about
five and ten times the feedback resistance of
gain 10 and keep their margin with it} 150 60 0 0 0.2 0.2 {}
T {0.25 pF more at gain 10, for its peaking} 150 260 0 0 0.2 0.2 {}
T {on at gain 10; 10 um keeps Ron near 200 ohm
at ss_cold beside 7 kohm, small drain junction
when off} 950 -140 0 0 0.2 0.2 {}
T {Short at gains 50 and 100} 1540 -260 0 0 0.3 0.3 {}
T {on at gains 50 and 100: ties ZX to ZC, so CZX
is shorted and ZX never floats; small, it only
sets DC} 1750 -140 0 0 0.2 0.2 {}
N 1620 -180 1620 -150 {lab=ZC}
N 1620 -90 1620 -60 {lab=ZX}
N 820 -180 820 -150 {lab=ZX}
N 820 -90 820 -60 {lab=VSS}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=Z}
C {ipin.sym} -460 -160 0 0 {name=p2 lab=G10}
C {iopin.sym} -460 -80 0 0 {name=p4 lab=VSS}
C {iopin.sym} -460 -40 0 0 {name=p5 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=RZ w=1u l=27u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l1 lab=Z}
C {lab_pin.sym} 0 -90 0 0 {name=l2 lab=ZC}
C {sg13g2_pr/cap_cmim.sym} 0 80 0 0 {name=CZ model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 50 0 0 {name=l3 lab=ZC}
C {lab_pin.sym} 0 110 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=CZX model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l13 lab=ZC}
C {lab_pin.sym} 0 310 0 0 {name=l14 lab=ZX}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=MS10 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l5 lab=ZX}
C {lab_pin.sym} 780 -120 0 0 {name=l6 lab=G10}
C {lab_pin.sym} 820 -60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 820 -120 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -120 0 0 {name=MPH10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l15 lab=ZC}
C {lab_pin.sym} 1580 -120 0 0 {name=l16 lab=G10}
C {lab_pin.sym} 1620 -60 0 1 {name=l17 lab=ZX}
C {lab_pin.sym} 1620 -120 0 1 {name=l18 lab=VDD}
