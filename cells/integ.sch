v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integ: servo integrator with reset, steers current into ICP and ICN} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {Integrator and reset} -60 -260 0 0 0.3 0.3 {}
T {SEN inverter} 740 -260 0 0 0.3 0.3 {}
T {Steering pair} 1540 -260 0 0 0.3 0.3 {}
T {Fold mirror} 2340 -260 0 0 0.3 0.3 {}
T {about 4.6 pF sets the servo crossover} 150 -140 0 0 0.2 0.2 {}
T {small SENB inverter, only drives the MSN gate} 950 -140 0 0 0.2 0.2 {}
T {small SENB inverter, only drives the MSN gate} 950 60 0 0 0.2 0.2 {}
T {reset switch, discharges the cap in well
under 1 us} 150 260 0 0 0.2 0.2 {}
T {reset switch PMOS half, 2x MSN for similar
Ron} 150 460 0 0 0.2 0.2 {}
T {steering pair at low gm/Id, no resistors, so
B keeps 0.3 V} 1750 -140 0 0 0.2 0.2 {}
T {matched to MS1} 1750 60 0 0 0.2 0.2 {}
T {200 uA tail, 10x the NB reference} 1750 260 0 0 0.2 0.2 {}
T {fold mirror, ICP side} 2550 -140 0 0 0.2 0.2 {}
T {matched to MPF, returns the F current to ICP} 2550 60 0 0 0.2 0.2 {}
T {VC wiring, est. 10 fF} 150 60 0 0 0.2 0.2 {}
N 820 -90 820 -60 {lab=SENB}
N 820 -180 820 -120 {lab=VDD}
N 820 20 820 50 {lab=SENB}
N 820 80 820 140 {lab=VSS}
N 20 220 20 250 {lab=VC}
N 20 310 20 340 {lab=VM}
N 20 510 20 540 {lab=VC}
N 20 420 20 450 {lab=VM}
N 1620 -180 1620 -150 {lab=F}
N 1620 -90 1620 -60 {lab=TL}
N 1620 20 1620 50 {lab=ICN}
N 1620 110 1620 140 {lab=TL}
N 1620 220 1620 250 {lab=TL}
N 1620 280 1620 340 {lab=VSS}
N 2420 -90 2420 -60 {lab=F}
N 2420 -180 2420 -120 {lab=VDD}
N 2420 110 2420 140 {lab=ICP}
N 2420 20 2420 80 {lab=VDD}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -460 -120 0 0 {name=p3 lab=VC}
C {ipin.sym} -460 -80 0 0 {name=p4 lab=VM}
C {opin.sym} -460 -40 0 0 {name=p5 lab=ICP}
C {opin.sym} -460 0 0 0 {name=p6 lab=ICN}
C {ipin.sym} -460 40 0 0 {name=p7 lab=SEN}
C {ipin.sym} -460 80 0 0 {name=p8 lab=NB}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=C model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l1 lab=VC}
C {lab_pin.sym} 0 -90 0 0 {name=l2 lab=VM}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -120 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -60 0 1 {name=l13 lab=SENB}
C {lab_pin.sym} 780 -120 0 0 {name=l14 lab=SEN}
C {lab_pin.sym} 820 -180 0 1 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l16 lab=SENB}
C {lab_pin.sym} 780 80 0 0 {name=l17 lab=SEN}
C {lab_pin.sym} 820 140 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MSN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 lab=VC}
C {lab_pin.sym} -20 280 0 0 {name=l6 lab=SENB}
C {lab_pin.sym} 20 340 0 1 {name=l7 lab=VM}
C {lab_pin.sym} 20 280 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MSP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l9 lab=VC}
C {lab_pin.sym} -20 480 0 0 {name=l10 lab=SEN}
C {lab_pin.sym} 20 420 0 1 {name=l11 lab=VM}
C {lab_pin.sym} 20 480 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -120 0 0 {name=MS1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l19 lab=F}
C {lab_pin.sym} 1580 -120 0 0 {name=l20 lab=VC}
C {lab_pin.sym} 1620 -60 0 1 {name=l21 lab=TL}
C {lab_pin.sym} 1620 -120 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 80 0 0 {name=MS2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 1 {name=l23 lab=ICN}
C {lab_pin.sym} 1580 80 0 0 {name=l24 lab=VM}
C {lab_pin.sym} 1620 140 0 1 {name=l25 lab=TL}
C {lab_pin.sym} 1620 80 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 280 0 0 {name=MT l=2u w=140u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l27 lab=TL}
C {lab_pin.sym} 1580 280 0 0 {name=l28 lab=NB}
C {lab_pin.sym} 1620 340 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -120 0 0 {name=MPF l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -60 0 1 {name=l30 lab=F}
C {lab_pin.sym} 2380 -120 0 0 {name=l31 lab=F}
C {lab_pin.sym} 2420 -180 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 80 0 0 {name=MPFO l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 140 0 1 {name=l33 lab=ICP}
C {lab_pin.sym} 2380 80 0 0 {name=l34 lab=F}
C {lab_pin.sym} 2420 20 0 1 {name=l35 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 0 80 0 0 {name=CVC model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 50 0 0 {name=l3 lab=VC}
C {lab_pin.sym} 0 110 0 0 {name=l4 lab=VSS}
