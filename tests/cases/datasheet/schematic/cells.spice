* The cells of bench ac
* bias
.subckt bias A B
R1 A B 1k
.ends bias
