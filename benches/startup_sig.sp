* startup_sig: start-up from VDD = 0 with a 3 mV peak, 1 kHz input, one mismatch sample a run
.include fixture.inc
.include clock.inc
.param v_start = 0 t_ramp = 10u vsig = 3m fsig = 1k

* Reference ramping with the supply, as in startup.sp
biref_ramp vdd iref i = {iref} * 0.5 * (1 + tanh((v(vdd) - 0.75) / 0.08))

.save v(inp) v(inn) v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.vcmi) v(c1)
.tran 0.1u 1.2m 0 75n

.control
alter iiref dc = 0
run
.include phasecheck.inc
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let vsp = v(xdut.sp)
let vsn = v(xdut.sn)
let vcmi = v(xdut.vcmi)
set wr_singlescale
set wr_vecnames
wrdata startup_sig.dat vid vod vsp vsn vcmi
let points = length(time)
print points
.endc
.end
