v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zpair: extra compensation at Z for a posnull that works in the instrumentation amplifier} -560 -420 0 0 0.4 0.4 {}
T {Ports} -560 -260 0 0 0.3 0.3 {}
T {Series network, always in} -60 -260 0 0 0.3 0.3 {}
T {10 kohm: below about 7 kohm the network
stops damping the common-mode loop at ff_hot,
above about 15 kohm it is only a resistor there} 150 -140 0 0 0.2 0.2 {}
T {0.35 pF: a 40 mV common-mode step overshoots
7.8 % at ff_hot, gain 10, where 0.3 pF gives 11 %} 150 60 0 0 0.2 0.2 {}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=Z}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=RX w=1u l=38u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l1 lab=Z}
C {lab_pin.sym} 0 -90 0 0 {name=l2 lab=ZX}
C {sg13g2_pr/cap_cmim.sym} 0 80 0 0 {name=CX model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 50 0 0 {name=l3 lab=ZX}
C {lab_pin.sym} 0 110 0 0 {name=l4 lab=VSS}
