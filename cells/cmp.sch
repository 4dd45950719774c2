v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp: comparison pair into VC, with the one-sided clip hold} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {Comparison pair} -60 -260 0 0 0.3 0.3 {}
T {0.4 uA tail, weak inversion at 0.2 uA a side} 150 -140 0 0 0.2 0.2 {}
T {400 um2 per device for 0.5 mV sigma} 150 60 0 0 0.2 0.2 {}
T {matched to MPA, common centroid} 150 260 0 0 0.2 0.2 {}
T {long load, gm/Id far below the pair's} 150 460 0 0 0.2 0.2 {}
T {matched to MNA} 150 660 0 0 0.2 0.2 {}
T {EP wiring, est. 5 fF} 150 860 0 0 0.2 0.2 {}
T {Hold at the high clip} 740 -260 0 0 0.3 0.3 {}
T {replica tail, about a quarter of MPT} 950 -140 0 0 0.2 0.2 {}
T {replica pair at MPA's density} 950 60 0 0 0.2 0.2 {}
T {replica of MPB} 950 260 0 0 0.2 0.2 {}
T {replica load} 950 460 0 0 0.2 0.2 {}
T {replica load} 950 660 0 0 0.2 0.2 {}
T {takes only the raising part of E2} 950 860 0 0 0.2 0.2 {}
T {4x MRH, cancels the raising current at EP} 950 1060 0 0 0.2 0.2 {}
T {enabled while SH is high (high clip)} 950 1260 0 0 0.2 0.2 {}
T {and SL high: both senses read a clip at the
high clip at fs_cold, only SH is trusted there} 950 1460 0 0 0.2 0.2 {}
T {Hold at the low clip} 1540 -260 0 0 0.3 0.3 {}
T {replica tail, about a quarter of MPT} 1750 -140 0 0 0.2 0.2 {}
T {replica pair with the inputs crossed} 1750 60 0 0 0.2 0.2 {}
T {replica pair with the inputs crossed} 1750 260 0 0 0.2 0.2 {}
T {replica load} 1750 460 0 0 0.2 0.2 {}
T {replica load} 1750 660 0 0 0.2 0.2 {}
T {takes only the lowering part} 1750 860 0 0 0.2 0.2 {}
T {4x MRL} 1750 1060 0 0 0.2 0.2 {}
T {turns the lowering copy around} 1750 1260 0 0 0.2 0.2 {}
T {cancels the lowering current at EP} 1750 1460 0 0 0.2 0.2 {}
T {enabled while SL is low (low clip)} 1750 1660 0 0 0.2 0.2 {}
T {and SH low: at the high clip the low sense
finger loses its Vds and SL falls too} 1750 1860 0 0 0.2 0.2 {}
N 20 -180 20 -150 {lab=VDD}
N 20 -90 20 -60 {lab=T}
N 20 20 20 50 {lab=T}
N 20 110 20 140 {lab=NA}
N 20 220 20 250 {lab=T}
N 20 310 20 340 {lab=EP}
N 20 420 20 450 {lab=NA}
N 20 510 20 540 {lab=VSS}
N 20 620 20 650 {lab=EP}
N 20 710 20 740 {lab=VSS}
N 820 -180 820 -150 {lab=VDD}
N 820 -90 820 -60 {lab=T2}
N 820 20 820 50 {lab=T2}
N 820 110 820 140 {lab=NA2}
N 820 220 820 250 {lab=T2}
N 820 310 820 340 {lab=E2}
N 820 420 820 450 {lab=NA2}
N 820 510 820 540 {lab=VSS}
N 820 620 820 650 {lab=E2}
N 820 710 820 740 {lab=VSS}
N 820 820 820 850 {lab=E2}
N 820 910 820 940 {lab=VSS}
N 820 1020 820 1050 {lab=EP}
N 820 1110 820 1140 {lab=SRH}
N 820 1220 820 1250 {lab=SRH}
N 820 1310 820 1340 {lab=GH}
N 820 1420 820 1450 {lab=GH}
N 820 1510 820 1540 {lab=VSS}
N 1620 -180 1620 -150 {lab=VDD}
N 1620 -90 1620 -60 {lab=T3}
N 1620 20 1620 50 {lab=T3}
N 1620 110 1620 140 {lab=NA3}
N 1620 220 1620 250 {lab=T3}
N 1620 310 1620 340 {lab=E3}
N 1620 420 1620 450 {lab=NA3}
N 1620 510 1620 540 {lab=VSS}
N 1620 620 1620 650 {lab=E3}
N 1620 710 1620 740 {lab=VSS}
N 1620 820 1620 850 {lab=E3}
N 1620 910 1620 940 {lab=VSS}
N 1620 1020 1620 1050 {lab=FL}
N 1620 1110 1620 1140 {lab=VSS}
N 1620 1220 1620 1250 {lab=VDD}
N 1620 1310 1620 1340 {lab=FL}
N 1620 1420 1620 1450 {lab=SRL}
N 1620 1510 1620 1540 {lab=EP}
N 1620 1620 1620 1650 {lab=GL}
N 1620 1710 1620 1740 {lab=SRL}
N 1620 1820 1620 1850 {lab=VDD}
N 1620 1910 1620 1940 {lab=GL}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 -120 0 0 {name=p3 lab=INP}
C {ipin.sym} -460 -80 0 0 {name=p4 lab=INN}
C {opin.sym} -460 -40 0 0 {name=p5 lab=EP}
C {ipin.sym} -460 0 0 0 {name=p6 lab=SH}
C {ipin.sym} -460 40 0 0 {name=p7 lab=SL}
C {ipin.sym} -460 80 0 0 {name=p8 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MPT l=2u w=1.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=T}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MPA l=5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=T}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=NA}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MPB l=5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=T}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 340 0 1 {name=l11 lab=EP}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=T}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNA l=60u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=NA}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=NA}
C {lab_pin.sym} 20 540 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 680 0 0 {name=MNB l=60u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l17 lab=EP}
C {lab_pin.sym} -20 680 0 0 {name=l18 lab=NA}
C {lab_pin.sym} 20 740 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=CEP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l21 lab=EP}
C {lab_pin.sym} 0 910 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -120 0 0 {name=MPT2 l=7.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 780 -120 0 0 {name=l24 lab=PB}
C {lab_pin.sym} 820 -60 0 1 {name=l25 lab=T2}
C {lab_pin.sym} 820 -120 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 80 0 0 {name=MPA2 l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l27 lab=T2}
C {lab_pin.sym} 780 80 0 0 {name=l28 lab=INP}
C {lab_pin.sym} 820 140 0 1 {name=l29 lab=NA2}
C {lab_pin.sym} 820 80 0 1 {name=l30 lab=T2}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 280 0 0 {name=MPB2 l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l31 lab=T2}
C {lab_pin.sym} 780 280 0 0 {name=l32 lab=INN}
C {lab_pin.sym} 820 340 0 1 {name=l33 lab=E2}
C {lab_pin.sym} 820 280 0 1 {name=l34 lab=T2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MNA2 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l35 lab=NA2}
C {lab_pin.sym} 780 480 0 0 {name=l36 lab=NA2}
C {lab_pin.sym} 820 540 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 820 480 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 680 0 0 {name=MNB2 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=l39 lab=E2}
C {lab_pin.sym} 780 680 0 0 {name=l40 lab=NA2}
C {lab_pin.sym} 820 740 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 820 680 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 880 0 0 {name=MRH l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 1 {name=l43 lab=E2}
C {lab_pin.sym} 780 880 0 0 {name=l44 lab=E2}
C {lab_pin.sym} 820 940 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 820 880 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1080 0 0 {name=MRHO l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1020 0 1 {name=l47 lab=EP}
C {lab_pin.sym} 780 1080 0 0 {name=l48 lab=E2}
C {lab_pin.sym} 820 1140 0 1 {name=l49 lab=SRH}
C {lab_pin.sym} 820 1080 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1280 0 0 {name=MENH l=0.5u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=l51 lab=SRH}
C {lab_pin.sym} 780 1280 0 0 {name=l52 lab=SH}
C {lab_pin.sym} 820 1340 0 1 {name=l53 lab=GH}
C {lab_pin.sym} 820 1280 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1480 0 0 {name=MGH l=0.5u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l55 lab=GH}
C {lab_pin.sym} 780 1480 0 0 {name=l56 lab=SL}
C {lab_pin.sym} 820 1540 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 820 1480 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -120 0 0 {name=MPT3 l=7.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1580 -120 0 0 {name=l60 lab=PB}
C {lab_pin.sym} 1620 -60 0 1 {name=l61 lab=T3}
C {lab_pin.sym} 1620 -120 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 80 0 0 {name=MPA3 l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 1 {name=l63 lab=T3}
C {lab_pin.sym} 1580 80 0 0 {name=l64 lab=INN}
C {lab_pin.sym} 1620 140 0 1 {name=l65 lab=NA3}
C {lab_pin.sym} 1620 80 0 1 {name=l66 lab=T3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 280 0 0 {name=MPB3 l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l67 lab=T3}
C {lab_pin.sym} 1580 280 0 0 {name=l68 lab=INP}
C {lab_pin.sym} 1620 340 0 1 {name=l69 lab=E3}
C {lab_pin.sym} 1620 280 0 1 {name=l70 lab=T3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MNA3 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 1 {name=l71 lab=NA3}
C {lab_pin.sym} 1580 480 0 0 {name=l72 lab=NA3}
C {lab_pin.sym} 1620 540 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1620 480 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 680 0 0 {name=MNB3 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 620 0 1 {name=l75 lab=E3}
C {lab_pin.sym} 1580 680 0 0 {name=l76 lab=NA3}
C {lab_pin.sym} 1620 740 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1620 680 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 880 0 0 {name=MRL l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 820 0 1 {name=l79 lab=E3}
C {lab_pin.sym} 1580 880 0 0 {name=l80 lab=E3}
C {lab_pin.sym} 1620 940 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1620 880 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1080 0 0 {name=MRLO l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1020 0 1 {name=l83 lab=FL}
C {lab_pin.sym} 1580 1080 0 0 {name=l84 lab=E3}
C {lab_pin.sym} 1620 1140 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1620 1080 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1280 0 0 {name=MPRL l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1580 1280 0 0 {name=l88 lab=FL}
C {lab_pin.sym} 1620 1340 0 1 {name=l89 lab=FL}
C {lab_pin.sym} 1620 1280 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1480 0 0 {name=MPRLO l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1420 0 1 {name=l91 lab=SRL}
C {lab_pin.sym} 1580 1480 0 0 {name=l92 lab=FL}
C {lab_pin.sym} 1620 1540 0 1 {name=l93 lab=EP}
C {lab_pin.sym} 1620 1480 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1680 0 0 {name=MENL l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1620 0 1 {name=l95 lab=GL}
C {lab_pin.sym} 1580 1680 0 0 {name=l96 lab=SL}
C {lab_pin.sym} 1620 1740 0 1 {name=l97 lab=SRL}
C {lab_pin.sym} 1620 1680 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1880 0 0 {name=MGL l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1820 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1580 1880 0 0 {name=l100 lab=SH}
C {lab_pin.sym} 1620 1940 0 1 {name=l101 lab=GL}
C {lab_pin.sym} 1620 1880 0 1 {name=l102 lab=VDD}
T {Matching dummies at the ends of the common-centroid quad, tied to T} 2340 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -120 0 0 {name=MPD1 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -150 0 1 {name=l103 lab=T}
C {lab_pin.sym} 2380 -120 0 0 {name=l104 lab=T}
C {lab_pin.sym} 2420 -90 0 1 {name=l105 lab=T}
C {lab_pin.sym} 2420 -120 0 1 {name=l106 lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 80 0 0 {name=MPD2 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 50 0 1 {name=l107 lab=T}
C {lab_pin.sym} 2380 80 0 0 {name=l108 lab=T}
C {lab_pin.sym} 2420 110 0 1 {name=l109 lab=T}
C {lab_pin.sym} 2420 80 0 1 {name=l110 lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 280 0 0 {name=MPD3 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l111 lab=T}
C {lab_pin.sym} 2380 280 0 0 {name=l112 lab=T}
C {lab_pin.sym} 2420 310 0 1 {name=l113 lab=T}
C {lab_pin.sym} 2420 280 0 1 {name=l114 lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 480 0 0 {name=MPD4 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 450 0 1 {name=l115 lab=T}
C {lab_pin.sym} 2380 480 0 0 {name=l116 lab=T}
C {lab_pin.sym} 2420 510 0 1 {name=l117 lab=T}
C {lab_pin.sym} 2420 480 0 1 {name=l118 lab=T}
