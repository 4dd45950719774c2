v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference diodes and bias lines PB, PCAS, NCAS and VM
NB is the IBIAS pin: 20 uA into the reference diode} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {NMOS reference and sinks} -60 -260 0 0 0.3 0.3 {}
T {PMOS reference and sources} 740 -260 0 0 0.3 0.3 {}
T {Cascode and VM diodes} 1540 -260 0 0 0.3 0.3 {}
T {reference diode, 20 uA at gm/Id 8, L=2u for
mirror accuracy} 150 -140 0 0 0.2 0.2 {}
T {copies 20 uA into the PMOS reference} 150 60 0 0 0.2 0.2 {}
T {PMOS reference diode, 20 uA at gm/Id 8} 950 -140 0 0 0.2 0.2 {}
T {10 uA into the NCAS diode} 950 60 0 0 0.2 0.2 {}
T {replica of MNC at 1/10.5 of its current, so the
tz NMOS mirror output sits at the diode voltage} 1750 -140 0 0 0.2 0.2 {}
T {replica of MND, same current density} 2150 -140 0 0 0.2 0.2 {}
T {10 uA out of the PCAS diode} 150 260 0 0 0.2 0.2 {}
T {replica of MPC at 1/10.5 of its current, so the
tz PMOS mirror output sits at the diode voltage} 1750 60 0 0 0.2 0.2 {}
T {replica of MPD, same current density} 2150 60 0 0 0.2 0.2 {}
T {10 uA into the VM diode} 950 260 0 0 0.2 0.2 {}
T {VM near 1.25 V leaves the steering tail 0.3
V} 1750 260 0 0 0.2 0.2 {}
N 20 -180 20 -150 {lab=NB}
N 20 -120 20 -60 {lab=VSS}
N 20 20 20 50 {lab=PB}
N 20 80 20 140 {lab=VSS}
N 820 -90 820 -60 {lab=PB}
N 820 -180 820 -120 {lab=VDD}
N 820 110 820 140 {lab=NCAS}
N 820 20 820 80 {lab=VDD}
N 1620 -180 1620 -150 {lab=NCAS}
N 1620 -90 1620 -60 {lab=NR}
N 20 220 20 250 {lab=PCAS}
N 20 280 20 340 {lab=VSS}
N 1620 110 1620 140 {lab=PCAS}
N 1620 20 1620 50 {lab=PR}
N 820 310 820 340 {lab=VM}
N 820 220 820 280 {lab=VDD}
N 1620 220 1620 250 {lab=VM}
N 1620 280 1620 340 {lab=VSS}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 -120 0 0 {name=p3 lab=NB}
C {opin.sym} -460 -80 0 0 {name=p4 lab=PB}
C {opin.sym} -460 -40 0 0 {name=p5 lab=PCAS}
C {opin.sym} -460 0 0 0 {name=p6 lab=NCAS}
C {opin.sym} -460 40 0 0 {name=p7 lab=VM}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MN0 l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=NB}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN1 l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l4 lab=PB}
C {lab_pin.sym} -20 80 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 20 140 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -120 0 0 {name=MP1 l=2u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -60 0 1 {name=l10 lab=PB}
C {lab_pin.sym} 780 -120 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 820 -180 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 80 0 0 {name=MP2 l=2u w=27u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 140 0 1 {name=l13 lab=NCAS}
C {lab_pin.sym} 780 80 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 820 20 0 1 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -120 0 0 {name=MN2 l=0.5u w=2.85u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l19 lab=NCAS}
C {lab_pin.sym} 1580 -120 0 0 {name=l20 lab=NCAS}
C {lab_pin.sym} 1620 -60 0 1 {name=l21 lab=NR}
C {lab_pin.sym} 1620 -120 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -120 0 0 {name=MN2B l=3u w=5.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -150 0 1 {name=l41 lab=NR}
C {lab_pin.sym} 1980 -120 0 0 {name=l42 lab=NR}
C {lab_pin.sym} 2020 -90 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2020 -120 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MN3 l=2u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l7 lab=PCAS}
C {lab_pin.sym} -20 280 0 0 {name=l8 lab=NB}
C {lab_pin.sym} 20 340 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 80 0 0 {name=MP3 l=0.5u w=5.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 140 0 1 {name=l22 lab=PCAS}
C {lab_pin.sym} 1580 80 0 0 {name=l23 lab=PCAS}
C {lab_pin.sym} 1620 20 0 1 {name=l24 lab=PR}
C {lab_pin.sym} 1620 80 0 1 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 80 0 0 {name=MP3B l=2u w=11.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l46 lab=PR}
C {lab_pin.sym} 1980 80 0 0 {name=l47 lab=PR}
C {lab_pin.sym} 2020 50 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 2020 80 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 280 0 0 {name=MP4 l=2u w=27u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 340 0 1 {name=l16 lab=VM}
C {lab_pin.sym} 780 280 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 820 220 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 280 0 0 {name=MN4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l25 lab=VM}
C {lab_pin.sym} 1580 280 0 0 {name=l26 lab=VM}
C {lab_pin.sym} 1620 340 0 1 {name=l27 lab=VSS}
