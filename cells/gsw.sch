v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gsw: transmission gate between A and B, on when G is high} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {G inverter} -60 -260 0 0 0.3 0.3 {}
T {Transmission gate} 740 -260 0 0 0.3 0.3 {}
T {small GB inverter, only drives the MP gate} 150 -140 0 0 0.2 0.2 {}
T {small GB inverter, only drives the MP gate} 150 60 0 0 0.2 0.2 {}
T {Ron near 50 ohm at ss_cold with the PMOS} 950 -140 0 0 0.2 0.2 {}
T {PMOS half, sized with MN for Ron near 50 ohm
at ss_cold} 950 60 0 0 0.2 0.2 {}
N 20 -90 20 -60 {lab=GB}
N 20 -180 20 -120 {lab=VDD}
N 20 20 20 50 {lab=GB}
N 20 80 20 140 {lab=VSS}
N 820 -180 820 -150 {lab=A}
N 820 -90 820 -60 {lab=B}
N 820 110 820 140 {lab=A}
N 820 20 820 50 {lab=B}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=B}
C {ipin.sym} -460 -120 0 0 {name=p3 lab=G}
C {iopin.sym} -460 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -460 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MIP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=GB}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MIN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l4 lab=GB}
C {lab_pin.sym} -20 80 0 0 {name=l5 lab=G}
C {lab_pin.sym} 20 140 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=MN l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l7 lab=A}
C {lab_pin.sym} 780 -120 0 0 {name=l8 lab=G}
C {lab_pin.sym} 820 -60 0 1 {name=l9 lab=B}
C {lab_pin.sym} 820 -120 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 80 0 0 {name=MP l=0.4u w=180u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 140 0 1 {name=l11 lab=A}
C {lab_pin.sym} 780 80 0 0 {name=l12 lab=GB}
C {lab_pin.sym} 820 20 0 1 {name=l13 lab=B}
C {lab_pin.sym} 820 80 0 1 {name=l14 lab=VDD}
