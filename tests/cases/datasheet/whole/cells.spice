* The cells of bench ac
* posnull, extracted by the project
* posnull
.subckt posnull A B
R1 A B 1k
.ends posnull
