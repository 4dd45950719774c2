v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integ: servo integrator with reset, steers current into ICP and ICN} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {Integrator and reset} -60 -260 0 0 0.3 0.3 {}
T {about 4.6 pF sets the servo crossover} 150 -140 0 0 0.2 0.2 {}
T {VC wiring, est. 10 fF} 150 60 0 0 0.2 0.2 {}
T {reset switch, discharges the cap in well
under 1 us} 150 260 0 0 0.2 0.2 {}
T {reset switch PMOS half, 2x MSN for similar
Ron} 150 460 0 0 0.2 0.2 {}
T {SEN inverter} 740 -260 0 0 0.3 0.3 {}
T {small SENB inverter, only drives the MSN gate} 950 -140 0 0 0.2 0.2 {}
T {small SENB inverter, only drives the MSN gate} 950 60 0 0 0.2 0.2 {}
T {Steering pair} 1540 -260 0 0 0.3 0.3 {}
T {steering pair at low gm/Id, no resistors;
its drains sit on diodes, far from A and B} 1750 -140 0 0 0.2 0.2 {}
T {matched to MS1} 1750 60 0 0 0.2 0.2 {}
T {200 uA tail, 10x the NB reference} 1750 260 0 0 0.2 0.2 {}
T {Fold into A} 2340 -260 0 0 0.3 0.3 {}
T {fold diode, wide for about 0.15 V of Vdsat} 2550 -140 0 0 0.2 0.2 {}
T {matched to MPF1; YA sits 0.2 V below VDD} 2550 60 0 0 0.2 0.2 {}
T {cascode, keeps A's load under 1 uS at
vdd/2 + 0.2 V, ss_cold} 2550 260 0 0 0.2 0.2 {}
T {20 uA for the PCA bias} 2550 460 0 0 0.2 0.2 {}
T {MPCA's density at 20 uA} 2550 660 0 0 0.2 0.2 {}
T {8.5 kohm: 0.17 V of Vds for MPFO} 2550 860 0 0 0.2 0.2 {}
T {Double fold into B} 3140 -260 0 0 0.3 0.3 {}
T {fold diode, matched to MPF1} 3350 -140 0 0 0.2 0.2 {}
T {matched to MPF2} 3350 60 0 0 0.2 0.2 {}
T {second fold, wide for a low Vdsat} 3350 260 0 0 0.2 0.2 {}
T {matched to MNG; XB sits 0.2 V above VSS} 3350 460 0 0 0.2 0.2 {}
T {cascode, keeps B's load under 1 uS at
vdd/2 - 0.2 V, ss_cold} 3350 660 0 0 0.2 0.2 {}
T {20 uA for the NCB bias} 3350 860 0 0 0.2 0.2 {}
T {MNCB's density at 20 uA} 3350 1060 0 0 0.2 0.2 {}
T {8.5 kohm: 0.17 V of Vds for MNGO} 3350 1260 0 0 0.2 0.2 {}
N 20 220 20 250 {lab=VC}
N 20 310 20 340 {lab=VM}
N 20 420 20 450 {lab=VM}
N 20 510 20 540 {lab=VC}
N 820 -180 820 -150 {lab=VDD}
N 820 -90 820 -60 {lab=SENB}
N 820 20 820 50 {lab=SENB}
N 820 110 820 140 {lab=VSS}
N 1620 -180 1620 -150 {lab=F1}
N 1620 -90 1620 -60 {lab=TL}
N 1620 20 1620 50 {lab=F2}
N 1620 110 1620 140 {lab=TL}
N 1620 220 1620 250 {lab=TL}
N 1620 310 1620 340 {lab=VSS}
N 2420 -180 2420 -150 {lab=VDD}
N 2420 -90 2420 -60 {lab=F1}
N 2420 20 2420 50 {lab=VDD}
N 2420 110 2420 140 {lab=YA}
N 2420 220 2420 250 {lab=YA}
N 2420 310 2420 340 {lab=ICP}
N 2420 420 2420 450 {lab=PCA}
N 2420 510 2420 540 {lab=VSS}
N 2420 620 2420 650 {lab=PRA}
N 2420 710 2420 740 {lab=PCA}
N 3220 -180 3220 -150 {lab=VDD}
N 3220 -90 3220 -60 {lab=F2}
N 3220 20 3220 50 {lab=VDD}
N 3220 110 3220 140 {lab=G}
N 3220 220 3220 250 {lab=G}
N 3220 310 3220 340 {lab=VSS}
N 3220 420 3220 450 {lab=XB}
N 3220 510 3220 540 {lab=VSS}
N 3220 620 3220 650 {lab=ICN}
N 3220 710 3220 740 {lab=XB}
N 3220 820 3220 850 {lab=VDD}
N 3220 910 3220 940 {lab=NCB}
N 3220 1020 3220 1050 {lab=NCB}
N 3220 1110 3220 1140 {lab=NRB}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -460 -120 0 0 {name=p3 lab=VC}
C {ipin.sym} -460 -80 0 0 {name=p4 lab=VM}
C {opin.sym} -460 -40 0 0 {name=p5 lab=ICP}
C {opin.sym} -460 0 0 0 {name=p6 lab=ICN}
C {ipin.sym} -460 40 0 0 {name=p7 lab=SEN}
C {ipin.sym} -460 80 0 0 {name=p8 lab=PB}
C {ipin.sym} -460 120 0 0 {name=p9 lab=NB}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=C model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l1 lab=VC}
C {lab_pin.sym} 0 -90 0 0 {name=l2 lab=VM}
C {sg13g2_pr/cap_cpara.sym} 0 80 0 0 {name=CVC model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 50 0 0 {name=l3 lab=VC}
C {lab_pin.sym} 0 110 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MSN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 lab=VC}
C {lab_pin.sym} -20 280 0 0 {name=l6 lab=SENB}
C {lab_pin.sym} 20 340 0 1 {name=l7 lab=VM}
C {lab_pin.sym} 20 280 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MSP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l9 lab=VM}
C {lab_pin.sym} -20 480 0 0 {name=l10 lab=SEN}
C {lab_pin.sym} 20 540 0 1 {name=l11 lab=VC}
C {lab_pin.sym} 20 480 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -120 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -120 0 0 {name=l14 lab=SEN}
C {lab_pin.sym} 820 -60 0 1 {name=l15 lab=SENB}
C {lab_pin.sym} 820 -120 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l17 lab=SENB}
C {lab_pin.sym} 780 80 0 0 {name=l18 lab=SEN}
C {lab_pin.sym} 820 140 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -120 0 0 {name=MS1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l21 lab=F1}
C {lab_pin.sym} 1580 -120 0 0 {name=l22 lab=VC}
C {lab_pin.sym} 1620 -60 0 1 {name=l23 lab=TL}
C {lab_pin.sym} 1620 -120 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 80 0 0 {name=MS2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 1 {name=l25 lab=F2}
C {lab_pin.sym} 1580 80 0 0 {name=l26 lab=VM}
C {lab_pin.sym} 1620 140 0 1 {name=l27 lab=TL}
C {lab_pin.sym} 1620 80 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 280 0 0 {name=MT l=2u w=140u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l29 lab=TL}
C {lab_pin.sym} 1580 280 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1620 340 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1620 280 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -120 0 0 {name=MPF1 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2380 -120 0 0 {name=l34 lab=F1}
C {lab_pin.sym} 2420 -60 0 1 {name=l35 lab=F1}
C {lab_pin.sym} 2420 -120 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 80 0 0 {name=MPFO l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 20 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2380 80 0 0 {name=l38 lab=F1}
C {lab_pin.sym} 2420 140 0 1 {name=l39 lab=YA}
C {lab_pin.sym} 2420 80 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 280 0 0 {name=MPCA l=0.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l41 lab=YA}
C {lab_pin.sym} 2380 280 0 0 {name=l42 lab=PCA}
C {lab_pin.sym} 2420 340 0 1 {name=l43 lab=ICP}
C {lab_pin.sym} 2420 280 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 480 0 0 {name=MNPB l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 420 0 1 {name=l45 lab=PCA}
C {lab_pin.sym} 2380 480 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 2420 540 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2420 480 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 680 0 0 {name=MPCB l=0.5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 620 0 1 {name=l49 lab=PRA}
C {lab_pin.sym} 2380 680 0 0 {name=l50 lab=PCA}
C {lab_pin.sym} 2420 740 0 1 {name=l51 lab=PCA}
C {lab_pin.sym} 2420 680 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 880 0 0 {name=RPA w=1u l=32u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 850 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 2400 910 0 0 {name=l54 lab=PRA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -120 0 0 {name=MPF2 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -180 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 3180 -120 0 0 {name=l56 lab=F2}
C {lab_pin.sym} 3220 -60 0 1 {name=l57 lab=F2}
C {lab_pin.sym} 3220 -120 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 80 0 0 {name=MPF2O l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 20 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 3180 80 0 0 {name=l60 lab=F2}
C {lab_pin.sym} 3220 140 0 1 {name=l61 lab=G}
C {lab_pin.sym} 3220 80 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 280 0 0 {name=MNG l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 220 0 1 {name=l63 lab=G}
C {lab_pin.sym} 3180 280 0 0 {name=l64 lab=G}
C {lab_pin.sym} 3220 340 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 3220 280 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 480 0 0 {name=MNGO l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 420 0 1 {name=l67 lab=XB}
C {lab_pin.sym} 3180 480 0 0 {name=l68 lab=G}
C {lab_pin.sym} 3220 540 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 3220 480 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 680 0 0 {name=MNCB l=0.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 620 0 1 {name=l71 lab=ICN}
C {lab_pin.sym} 3180 680 0 0 {name=l72 lab=NCB}
C {lab_pin.sym} 3220 740 0 1 {name=l73 lab=XB}
C {lab_pin.sym} 3220 680 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 880 0 0 {name=MPNB l=2u w=54u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 820 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 3180 880 0 0 {name=l76 lab=PB}
C {lab_pin.sym} 3220 940 0 1 {name=l77 lab=NCB}
C {lab_pin.sym} 3220 880 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1080 0 0 {name=MNCBB l=0.5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1020 0 1 {name=l79 lab=NCB}
C {lab_pin.sym} 3180 1080 0 0 {name=l80 lab=NCB}
C {lab_pin.sym} 3220 1140 0 1 {name=l81 lab=NRB}
C {lab_pin.sym} 3220 1080 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/rppd.sym} 3200 1280 0 0 {name=RNB w=1u l=32u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1250 0 0 {name=l83 lab=NRB}
C {lab_pin.sym} 3200 1310 0 0 {name=l84 lab=VSS}
