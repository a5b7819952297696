* supply: average supply current of sprquad at typ, clock running, no input
.include fixture.inc
.include clock.inc
* i(vdd): analog blocks, quad and chopper drivers and IREF; the logic's buffers run on vddd, apart
.save i(vdd) i(vddd) v(c1)
.tran 0.1u 60u 0 75n
.control
run
.include phasecheck.inc
* Four whole chopping periods after 20 us
meas tran idd_a avg i(vdd) from=20u to=60u
meas tran iddd_a avg i(vddd) from=20u to=60u
let idd_ua = -idd_a * 1e6
let iddd_ua = -iddd_a * 1e6
print idd_ua iddd_ua
.endc
.end
