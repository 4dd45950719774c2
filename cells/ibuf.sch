v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibuf: class-AB input buffer with steered level shifters
ICP is node A, ICN is node B} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {Level shifter A} -60 -260 0 0 0.3 0.3 {}
T {1.2 kohm lever, carries the steered ICP} 150 -140 0 0 0.2 0.2 {}
T {own n-well on source; wide, so that Vgs plus
the standing IR drop matches M1} 150 60 0 0 0.2 0.2 {}
T {node A wiring, est. 10 fF} 150 260 0 0 0.2 0.2 {}
T {Level shifter B} 740 -260 0 0 0.3 0.3 {}
T {iso p-well on source; L=1u halves gds/gm
against 0.5u, the B-side follower gain} 950 -140 0 0 0.2 0.2 {}
T {isolated p-well of M4, as drawn} 950 60 0 0 0.2 0.2 {}
T {1.2 kohm lever, carries the steered ICN} 950 260 0 0 0.2 0.2 {}
T {node B wiring, est. 10 fF} 950 460 0 0 0.2 0.2 {}
T {Class-AB input pair} 1540 -260 0 0 0.3 0.3 {}
T {iso p-well on source; 80u/1u for about 110 uA
at gds/gm near 2.5%, DP keeps 0.2 V at +0.2 V} 1750 -140 0 0 0.2 0.2 {}
T {isolated p-well of M1, as drawn} 1750 60 0 0 0.2 0.2 {}
T {own n-well on source; wide for a low Vsg,
so that node B keeps 0.39 V at vdd/2 - 0.2 V} 1750 260 0 0 0.2 0.2 {}
T {Wiring estimates} 2340 -260 0 0 0.3 0.3 {}
T {INN wiring to rnet, est. 20 fF} 2550 -140 0 0 0.2 0.2 {}
T {DP route to tz, est. 20 fF} 2550 60 0 0 0.2 0.2 {}
T {DN route to tz, est. 20 fF} 2550 260 0 0 0.2 0.2 {}
N 20 20 20 50 {lab=SA}
N 20 110 20 140 {lab=VSS}
N 820 -180 820 -150 {lab=VDD}
N 820 -90 820 -60 {lab=SB}
N 1620 -180 1620 -150 {lab=DP}
N 1620 -90 1620 -60 {lab=INN}
N 1620 220 1620 250 {lab=INN}
N 1620 310 1620 340 {lab=DN}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 -120 0 0 {name=p3 lab=INP}
C {iopin.sym} -460 -80 0 0 {name=p4 lab=INN}
C {opin.sym} -460 -40 0 0 {name=p5 lab=DP}
C {opin.sym} -460 0 0 0 {name=p6 lab=DN}
C {iopin.sym} -460 40 0 0 {name=p7 lab=ICP}
C {iopin.sym} -460 80 0 0 {name=p8 lab=ICN}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=RA w=2u l=9u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l1 lab=ICP}
C {lab_pin.sym} 0 -90 0 0 {name=l2 lab=SA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MP3 l=0.5u w=220u ng=22 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l3 lab=SA}
C {lab_pin.sym} -20 80 0 0 {name=l4 lab=INP}
C {lab_pin.sym} 20 140 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l6 lab=SA}
C {sg13g2_pr/cap_cpara.sym} 0 280 0 0 {name=CA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l7 lab=ICP}
C {lab_pin.sym} 0 310 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -120 0 0 {name=MN4 l=1u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 -120 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 820 -60 0 1 {name=l11 lab=SB}
C {lab_pin.sym} 820 -120 0 1 {name=l12 lab=SB}
C {sg13g2_pr/isolbox.sym} 800 80 0 0 {name=D4 model=isolbox l=37.92u w=16.4u spiceprefix=X}
C {lab_pin.sym} 800 20 0 0 {name=l13 lab=SB}
C {lab_pin.sym} 800 80 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 800 140 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 280 0 0 {name=RB w=2u l=9u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l16 lab=SB}
C {lab_pin.sym} 800 310 0 0 {name=l17 lab=ICN}
C {sg13g2_pr/cap_cpara.sym} 800 480 0 0 {name=CB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l18 lab=ICN}
C {lab_pin.sym} 800 510 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -120 0 0 {name=MN1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l20 lab=DP}
C {lab_pin.sym} 1580 -120 0 0 {name=l21 lab=ICP}
C {lab_pin.sym} 1620 -60 0 1 {name=l22 lab=INN}
C {lab_pin.sym} 1620 -120 0 1 {name=l23 lab=INN}
C {sg13g2_pr/isolbox.sym} 1600 80 0 0 {name=D1 model=isolbox l=15.84u w=16.4u spiceprefix=X}
C {lab_pin.sym} 1600 20 0 0 {name=l24 lab=INN}
C {lab_pin.sym} 1600 80 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1600 140 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 280 0 0 {name=MP2 l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l27 lab=INN}
C {lab_pin.sym} 1580 280 0 0 {name=l28 lab=ICN}
C {lab_pin.sym} 1620 340 0 1 {name=l29 lab=DN}
C {lab_pin.sym} 1620 280 0 1 {name=l30 lab=INN}
C {sg13g2_pr/cap_cpara.sym} 2400 -120 0 0 {name=CINN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 -150 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 2400 -90 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 80 0 0 {name=CDP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 50 0 0 {name=l33 lab=DP}
C {lab_pin.sym} 2400 110 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 280 0 0 {name=CDN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 250 0 0 {name=l35 lab=DN}
C {lab_pin.sym} 2400 310 0 0 {name=l36 lab=VSS}
