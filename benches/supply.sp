* supply: average supply current of sprquad at the typical corner (row idd): analog blocks,
* the quad and chopper drivers, and the reference current (IREF comes from vdd), transient with
* the clock running and no input. The logic's buffers run on vddd and are not counted.
* Averaged over 4 whole chopping periods after 20 us.
* Cost at typ (whole sign-off run of the extracted core, 8 runs at once on 8 cores): 7 s.
.include fixture.inc
.include clock.inc
.save i(vdd) i(vddd) v(c1)
.tran 0.1u 60u 0 75n
.control
run
.include phasecheck.inc
meas tran idd_a avg i(vdd) from=20u to=60u
meas tran iddd_a avg i(vddd) from=20u to=60u
let idd_ua = -idd_a * 1e6
let iddd_ua = -iddd_a * 1e6
print idd_ua iddd_ua
.endc
.end
