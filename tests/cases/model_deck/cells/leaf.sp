* leaf: a block that the netlist holds
.subckt leaf a b vdd
r1 a b leafbody 1k
.ends leaf
