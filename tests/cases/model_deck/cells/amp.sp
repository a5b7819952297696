* amp: the assembly, which includes a leaf block
.include leaf.sp
.subckt amp in out vdd
xl in out vdd leaf
.ends amp
