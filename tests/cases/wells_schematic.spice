* buffer pair with its isolated p-wells
.subckt buf VDD VSS INP OUT
XMA OUT INP OUT OUT sg13_hv_nmos w=10u l=1u ng=1 m=1
XD1 OUT VDD VSS isolbox l=8u w=24u
XMB VDD INP S S sg13_hv_nmos w=10u l=1u ng=1 m=1
XD2 S VDD VSS isolbox l=3u w=3u
.ends
.subckt core VDD VSS INP INN
xbuf VDD VSS INP INN buf
.ends
