v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tz: transimpedance stage, DP and DN mirrored into Z} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {PMOS mirror} -60 -260 0 0 0.3 0.3 {}
T {NMOS mirror} 740 -260 0 0 0.3 0.3 {}
T {Z wiring} 1540 -260 0 0 0.3 0.3 {}
T {single diode for headroom; 240 um2 for
matching} 150 -140 0 0 0.2 0.2 {}
T {mirror output, matched to MPD} 150 60 0 0 0.2 0.2 {}
T {output cascode, short for speed} 150 260 0 0 0.2 0.2 {}
T {single diode for headroom; 180 um2 for
matching} 950 -140 0 0 0.2 0.2 {}
T {mirror output, matched to MND} 950 60 0 0 0.2 0.2 {}
T {output cascode, short for speed} 950 260 0 0 0.2 0.2 {}
T {Z wiring to obuf, est. 30 fF} 1750 60 0 0 0.2 0.2 {}
T {Matching dummies} 2340 -260 0 0 0.3 0.3 {}
T {tied off at the ends of the mirror quads} 2550 -140 0 0 0.2 0.2 {}
N 20 -90 20 -60 {lab=DP}
N 20 -180 20 -120 {lab=VDD}
N 20 110 20 140 {lab=PZ}
N 20 20 20 80 {lab=VDD}
N 20 310 20 340 {lab=Z}
N 20 220 20 250 {lab=PZ}
N 820 -180 820 -150 {lab=DN}
N 820 -120 820 -60 {lab=VSS}
N 820 20 820 50 {lab=NZ}
N 820 80 820 140 {lab=VSS}
N 820 220 820 250 {lab=Z}
N 820 310 820 340 {lab=NZ}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 -120 0 0 {name=p3 lab=DP}
C {ipin.sym} -460 -80 0 0 {name=p4 lab=DN}
C {opin.sym} -460 -40 0 0 {name=p5 lab=Z}
C {ipin.sym} -460 0 0 0 {name=p6 lab=PCAS}
C {ipin.sym} -460 40 0 0 {name=p7 lab=NCAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MPD l=2u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=DP}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MPO l=2u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l4 lab=PZ}
C {lab_pin.sym} -20 80 0 0 {name=l5 lab=DP}
C {lab_pin.sym} 20 20 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MPC l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 340 0 1 {name=l7 lab=Z}
C {lab_pin.sym} -20 280 0 0 {name=l8 lab=PCAS}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=PZ}
C {lab_pin.sym} 20 280 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=MND l=3u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l11 lab=DN}
C {lab_pin.sym} 780 -120 0 0 {name=l12 lab=DN}
C {lab_pin.sym} 820 -60 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MNO l=3u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l14 lab=NZ}
C {lab_pin.sym} 780 80 0 0 {name=l15 lab=DN}
C {lab_pin.sym} 820 140 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 280 0 0 {name=MNC l=0.5u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l17 lab=Z}
C {lab_pin.sym} 780 280 0 0 {name=l18 lab=NCAS}
C {lab_pin.sym} 820 340 0 1 {name=l19 lab=NZ}
C {lab_pin.sym} 820 280 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 80 0 0 {name=CZW model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 50 0 0 {name=l23 lab=Z}
C {lab_pin.sym} 1600 110 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -120 0 0 {name=MPDM1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -150 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2380 -120 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 2420 -90 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2420 -120 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 80 0 0 {name=MPDM2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 50 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2380 80 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 2420 110 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2420 80 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 280 0 0 {name=MPDM3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2380 280 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 2420 310 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2420 280 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 480 0 0 {name=MPDM4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 450 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2380 480 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 2420 510 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 2420 480 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -120 0 0 {name=MNDM1 l=3u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -150 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 3180 -120 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 3220 -90 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 3220 -120 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 80 0 0 {name=MNDM2 l=3u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 50 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 3180 80 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 3220 110 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3220 80 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 280 0 0 {name=MNDM3 l=3u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 250 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 3180 280 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 3220 310 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 3220 280 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 480 0 0 {name=MNDM4 l=3u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 450 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 3180 480 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 3220 510 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 3220 480 0 1 {name=l56 lab=VSS}
