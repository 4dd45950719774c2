v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp: PMOS pair comparing INP and INN, output EP} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {Input pair} -60 -260 0 0 0.3 0.3 {}
T {Load} 740 -260 0 0 0.3 0.3 {}
T {tail, 1/50 of the PB reference, about 0.4 uA} 150 -140 0 0 0.2 0.2 {}
T {400 um2 for matching; weak inversion at
0.2 uA} 150 60 0 0 0.2 0.2 {}
T {matched to MPA} 150 260 0 0 0.2 0.2 {}
T {long load, gm/Id well under 0.3 of the
pair's} 950 -140 0 0 0.2 0.2 {}
T {matched to MNA} 950 60 0 0 0.2 0.2 {}
T {EP wiring, est. 5 fF} 950 260 0 0 0.2 0.2 {}
N 20 -90 20 -60 {lab=T}
N 20 -180 20 -120 {lab=VDD}
N 20 110 20 140 {lab=NA}
N 20 20 20 80 {lab=T}
N 20 310 20 340 {lab=EP}
N 20 220 20 280 {lab=T}
N 820 -180 820 -150 {lab=NA}
N 820 -120 820 -60 {lab=VSS}
N 820 20 820 50 {lab=EP}
N 820 80 820 140 {lab=VSS}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 -120 0 0 {name=p3 lab=INP}
C {ipin.sym} -460 -80 0 0 {name=p4 lab=INN}
C {opin.sym} -460 -40 0 0 {name=p5 lab=EP}
C {ipin.sym} -460 0 0 0 {name=p6 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MPT l=2u w=1.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=T}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MPA l=5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l4 lab=NA}
C {lab_pin.sym} -20 80 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 20 0 1 {name=l6 lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MPB l=5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 340 0 1 {name=l7 lab=EP}
C {lab_pin.sym} -20 280 0 0 {name=l8 lab=INN}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=T}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=MNA l=60u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l10 lab=NA}
C {lab_pin.sym} 780 -120 0 0 {name=l11 lab=NA}
C {lab_pin.sym} 820 -60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MNB l=60u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l13 lab=EP}
C {lab_pin.sym} 780 80 0 0 {name=l14 lab=NA}
C {lab_pin.sym} 820 140 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 280 0 0 {name=CEP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l16 lab=EP}
C {lab_pin.sym} 800 310 0 0 {name=l17 lab=VSS}
