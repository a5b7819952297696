* startup_sig: start-up from VDD = 0 with a 3 mV static input, fast start, one mismatch sample a run
.include fixture.inc
.include clock.inc
.param v_start = 0 t_ramp = 10u vdc = 3m
* RST_N released once the supply and IREF are up
.param t_rst = 20u

* Reference ramping with the supply, as in startup.sp
biref_ramp vdd iref i = {iref} * 0.5 * (1 + tanh((v(vdd) - 0.75) / 0.08))

.save v(inp) v(inn) v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.vcmi) v(c1) v(rs)
.tran 0.1u 320u 0 75n

.control
alter iiref dc = 0
run
.include phasecheck.inc
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vsp = v(xdut.sp)
let vsn = v(xdut.sn)
let vcmi = v(xdut.vcmi)
let vrs = v(rs)
set wr_singlescale
set wr_vecnames
wrdata startup_sig.dat vid vod vcm vsp vsn vcmi vrs
let points = length(time)
print points
.endc
.end
