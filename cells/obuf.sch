v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf: class-AB output follower with clip sense} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {P level shifter} -60 -260 0 0 0.3 0.3 {}
T {80 uA, 4x the PB reference} 150 -140 0 0 0.2 0.2 {}
T {own n-well on source; nine of ten fingers} 150 60 0 0 0.2 0.2 {}
T {tenth finger, its current stops when C
reaches VDD at the high clip} 150 260 0 0 0.2 0.2 {}
T {N level shifter} 740 -260 0 0 0.3 0.3 {}
T {iso p-well on source; seven of eight fingers} 950 -140 0 0 0.2 0.2 {}
T {isolated p-well of MN6 and MNL, as drawn} 950 60 0 0 0.2 0.2 {}
T {eighth finger, its current stops when D
reaches VSS at the low clip} 950 260 0 0 0.2 0.2 {}
T {80 uA, 4x the NB reference} 950 460 0 0 0.2 0.2 {}
T {Output pair} 1540 -260 0 0 0.3 0.3 {}
T {iso p-well on source, sources OUT} 1750 -140 0 0 0.2 0.2 {}
T {isolated p-well of MN7, as drawn} 1750 60 0 0 0.2 0.2 {}
T {own n-well on source, sinks OUT} 1750 260 0 0 0.2 0.2 {}
T {OUT wiring, est. 50 fF} 1750 460 0 0 0.2 0.2 {}
T {Clip sense} 2340 -260 0 0 0.3 0.3 {}
T {wide, low Vgs, so that MPH keeps its Vds
at the low clip} 2550 -140 0 0 0.2 0.2 {}
T {8 uA against MPHB's 4 uA holds SH low} 2550 60 0 0 0.2 0.2 {}
T {4 uA, pulls SH high at the high clip} 2550 260 0 0 0.2 0.2 {}
T {wide, low Vsg, so that MNL keeps its Vds
at the high clip} 2550 460 0 0 0.2 0.2 {}
T {10 uA against MNLB's 5 uA holds SL high} 2550 660 0 0 0.2 0.2 {}
T {5 uA, pulls SL low at the low clip} 2550 860 0 0 0.2 0.2 {}
N 20 -180 20 -150 {lab=VDD}
N 20 -90 20 -60 {lab=C}
N 20 20 20 50 {lab=C}
N 20 110 20 140 {lab=VSS}
N 20 220 20 250 {lab=C}
N 20 310 20 340 {lab=HS}
N 820 -180 820 -150 {lab=VDD}
N 820 -90 820 -60 {lab=D}
N 820 220 820 250 {lab=LS}
N 820 310 820 340 {lab=D}
N 820 420 820 450 {lab=D}
N 820 510 820 540 {lab=VSS}
N 1620 -180 1620 -150 {lab=VDD}
N 1620 -90 1620 -60 {lab=OUT}
N 1620 220 1620 250 {lab=OUT}
N 1620 310 1620 340 {lab=VSS}
N 2420 -180 2420 -150 {lab=HS}
N 2420 -90 2420 -60 {lab=VSS}
N 2420 20 2420 50 {lab=SH}
N 2420 110 2420 140 {lab=VSS}
N 2420 220 2420 250 {lab=VDD}
N 2420 310 2420 340 {lab=SH}
N 2420 420 2420 450 {lab=VDD}
N 2420 510 2420 540 {lab=LS}
N 2420 620 2420 650 {lab=VDD}
N 2420 710 2420 740 {lab=SL}
N 2420 820 2420 850 {lab=SL}
N 2420 910 2420 940 {lab=VSS}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 -120 0 0 {name=p3 lab=Z}
C {opin.sym} -460 -80 0 0 {name=p4 lab=OUT}
C {opin.sym} -460 -40 0 0 {name=p5 lab=SH}
C {opin.sym} -460 0 0 0 {name=p6 lab=SL}
C {ipin.sym} -460 40 0 0 {name=p7 lab=PB}
C {ipin.sym} -460 80 0 0 {name=p8 lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MP5S l=2u w=216u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=C}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MP5 l=0.5u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=C}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=Z}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=C}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MPH l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=C}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=Z}
C {lab_pin.sym} 20 340 0 1 {name=l11 lab=HS}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=C}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=MN6 l=0.5u w=35u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -120 0 0 {name=l14 lab=Z}
C {lab_pin.sym} 820 -60 0 1 {name=l15 lab=D}
C {lab_pin.sym} 820 -120 0 1 {name=l16 lab=D}
C {sg13g2_pr/isolbox.sym} 800 80 0 0 {name=D6 model=isolbox l=13.43u w=11.4u spiceprefix=X}
C {lab_pin.sym} 800 20 0 0 {name=l17 lab=D}
C {lab_pin.sym} 800 80 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 800 140 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 280 0 0 {name=MNL l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l20 lab=LS}
C {lab_pin.sym} 780 280 0 0 {name=l21 lab=Z}
C {lab_pin.sym} 820 340 0 1 {name=l22 lab=D}
C {lab_pin.sym} 820 280 0 1 {name=l23 lab=D}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MN6S l=2u w=56u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l24 lab=D}
C {lab_pin.sym} 780 480 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 820 540 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 820 480 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -120 0 0 {name=MN7 l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1580 -120 0 0 {name=l29 lab=C}
C {lab_pin.sym} 1620 -60 0 1 {name=l30 lab=OUT}
C {lab_pin.sym} 1620 -120 0 1 {name=l31 lab=OUT}
C {sg13g2_pr/isolbox.sym} 1600 80 0 0 {name=D7 model=isolbox l=11.84u w=16.4u spiceprefix=X}
C {lab_pin.sym} 1600 20 0 0 {name=l32 lab=OUT}
C {lab_pin.sym} 1600 80 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1600 140 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 280 0 0 {name=MP8 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 1580 280 0 0 {name=l36 lab=D}
C {lab_pin.sym} 1620 340 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1620 280 0 1 {name=l38 lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 1600 480 0 0 {name=COUT model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 450 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 1600 510 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -120 0 0 {name=MNHD l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l41 lab=HS}
C {lab_pin.sym} 2380 -120 0 0 {name=l42 lab=HS}
C {lab_pin.sym} 2420 -60 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2420 -120 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 80 0 0 {name=MNHO l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 20 0 1 {name=l45 lab=SH}
C {lab_pin.sym} 2380 80 0 0 {name=l46 lab=HS}
C {lab_pin.sym} 2420 140 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2420 80 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 280 0 0 {name=MPHB l=2u w=10.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2380 280 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 2420 340 0 1 {name=l51 lab=SH}
C {lab_pin.sym} 2420 280 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 480 0 0 {name=MPLD l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 420 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2380 480 0 0 {name=l54 lab=LS}
C {lab_pin.sym} 2420 540 0 1 {name=l55 lab=LS}
C {lab_pin.sym} 2420 480 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 680 0 0 {name=MPLO l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 620 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2380 680 0 0 {name=l58 lab=LS}
C {lab_pin.sym} 2420 740 0 1 {name=l59 lab=SL}
C {lab_pin.sym} 2420 680 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 880 0 0 {name=MNLB l=2u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 820 0 1 {name=l61 lab=SL}
C {lab_pin.sym} 2380 880 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 2420 940 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2420 880 0 1 {name=l64 lab=VSS}
