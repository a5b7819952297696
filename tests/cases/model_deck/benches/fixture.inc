* fixture: a load and the assembly
rload out 0 1k
.include ../cells/amp.sp
xdut in out vdd amp
