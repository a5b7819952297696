* startup: start-up of sprquad from a 10 us supply ramp, clock running, no input
.include fixture.inc
.include clock.inc
.param v_start = 0 t_ramp = 10u
* IREF ramps with the supply as a real reference does: none below ~0.5 V, all of it above ~1 V
biref_ramp vdd iref i = {iref} * 0.5 * (1 + tanh((v(vdd) - 0.75) / 0.08))
.save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.vcmo) v(c1)
* 0.1 ms: decides a settling up to 90 us, the outputs settle within ~15 us
* Summing nodes' charging through Rb, with signal and mismatch: startup_sig
.tran 0.1u 0.1m 0 75n
.control
* Fixture's ideal IREF off
alter iiref dc = 0
run
.include phasecheck.inc
* meas/startup.py: settled once CM and differential output stay within 50 mV of the
* amplifier's own VDD/2 (v(xdut.vcmo), from the run) and of zero, each averaged over a chopping
* period.
let voutp = v(outp)
let voutn = v(outn)
let vsp = v(xdut.sp)
let vsn = v(xdut.sn)
let vcmo = v(xdut.vcmo)
set wr_singlescale
set wr_vecnames
wrdata startup.dat voutp voutn vsp vsn vcmo
let points = length(time)
print points
.endc
.end
