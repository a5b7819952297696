* startup: start-up of sprquad from a 10 us supply ramp with the clock running and no input
* (row startup). Everything starts at 0 V. IREF ramps with the supply as a real reference does
* (design review R19): the fixture's ideal 2 uA source is switched off in .control and a bench
* reference gives iref x (1 + tanh((v(vdd) - 0.75 V) / 80 mV)) / 2 into the pin, nothing below
* ~0.5 V of supply and all of it above ~1 V. The post script (meas/startup.py) finds when the
* output common mode and the differential output, each averaged over a chopping period, stay
* within 50 mV of the amplifier's own VDD/2 (v(xdut.vcmo), read from the run; design review R15)
* and of zero, and prints the common-mode error at the end and the summing nodes' level there.
* The outputs settle within ~15 us, so 0.1 ms decides a settling up to 90 us; the summing nodes'
* charging through Rb, with a signal and mismatch, is benches/startup_sig.sp's.
* Cost at typ (signoff sim, extracted core, beside another run): 3,562 time points, 22 s.
.include fixture.inc
.include clock.inc
.param v_start = 0 t_ramp = 10u
biref_ramp vdd iref i = {iref} * 0.5 * (1 + tanh((v(vdd) - 0.75) / 0.08))
.save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.vcmo) v(c1)
.tran 0.1u 0.1m 0 75n
.control
alter iiref dc = 0
run
.include phasecheck.inc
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
