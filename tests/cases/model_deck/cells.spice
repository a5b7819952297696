* The cells of the bench
.subckt leaf a b vdd
r1 a b 1k
.ends leaf
