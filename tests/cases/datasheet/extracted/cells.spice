* The cells of bench ac
* core, extracted by the project
* core
.subckt core A B
R1 A B 1k
.ends core

* bias
.subckt bias A B
R1 A B 1k
.ends bias
