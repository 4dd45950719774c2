v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf: class-AB output buffer} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {Level shifters} -60 -260 0 0 0.3 0.3 {}
T {Output pair} 740 -260 0 0 0.3 0.3 {}
T {80 uA level-shifter source, 4x the PB
reference} 150 -140 0 0 0.2 0.2 {}
T {own n-well on source} 150 60 0 0 0.2 0.2 {}
T {iso p-well on source} 150 260 0 0 0.2 0.2 {}
T {isolated p-well of MN6} 150 460 0 0 0.2 0.2 {}
T {80 uA level-shifter sink, 4x the NB
reference} 150 660 0 0 0.2 0.2 {}
T {iso p-well on source; output pair near 150
uA} 950 -140 0 0 0.2 0.2 {}
T {isolated p-well of MN7} 950 60 0 0 0.2 0.2 {}
T {own n-well on source} 950 260 0 0 0.2 0.2 {}
T {OUT wiring to rnet and pad, est. 50 fF} 950 460 0 0 0.2 0.2 {}
N 20 -90 20 -60 {lab=C}
N 20 -180 20 -120 {lab=VDD}
N 20 110 20 140 {lab=VSS}
N 20 20 20 80 {lab=C}
N 20 220 20 250 {lab=VDD}
N 20 280 20 340 {lab=D}
N 20 620 20 650 {lab=D}
N 20 680 20 740 {lab=VSS}
N 820 -180 820 -150 {lab=VDD}
N 820 -120 820 -60 {lab=OUT}
N 820 310 820 340 {lab=VSS}
N 820 220 820 280 {lab=OUT}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 -120 0 0 {name=p3 lab=Z}
C {opin.sym} -460 -80 0 0 {name=p4 lab=OUT}
C {ipin.sym} -460 -40 0 0 {name=p5 lab=PB}
C {ipin.sym} -460 0 0 0 {name=p6 lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MP5S l=2u w=216u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=C}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MP5 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -20 80 0 0 {name=l5 lab=Z}
C {lab_pin.sym} 20 20 0 1 {name=l6 lab=C}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MN6 l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -20 280 0 0 {name=l8 lab=Z}
C {lab_pin.sym} 20 340 0 1 {name=l9 lab=D}
C {sg13g2_pr/isolbox.sym} 0 480 0 0 {name=D6 model=isolbox l=10u w=12u spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l10 lab=D}
C {lab_pin.sym} 0 480 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 0 540 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 680 0 0 {name=MN6S l=2u w=56u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l13 lab=D}
C {lab_pin.sym} -20 680 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 20 740 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=MN7 l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 780 -120 0 0 {name=l17 lab=C}
C {lab_pin.sym} 820 -60 0 1 {name=l18 lab=OUT}
C {sg13g2_pr/isolbox.sym} 800 80 0 0 {name=D7 model=isolbox l=14u w=12u spiceprefix=X}
C {lab_pin.sym} 800 20 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 800 80 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 800 140 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 280 0 0 {name=MP8 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 340 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 780 280 0 0 {name=l23 lab=D}
C {lab_pin.sym} 820 220 0 1 {name=l24 lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 800 480 0 0 {name=COUT model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 800 510 0 0 {name=l26 lab=VSS}
