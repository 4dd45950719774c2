* buffer pair, extracted by Magic
.subckt core VDD VSS INP INN
X0 INN INP INN INN sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X1 VDD INP xbuf_s xbuf_s sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
Cw0 INN VSS 1.5e-14
Cw1 INP INN 2.5f
Cw2 VDD VSS 1e-13
.ends
