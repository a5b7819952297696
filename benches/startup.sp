* startup: start-up of sprquad from a 10 us supply ramp with the clock running and no input
* (row startup). Everything starts at 0 V. The post script (meas/startup.py) finds when the
* output common mode and the differential output, each averaged over a chopping period, stay
* within 50 mV of VDD/2 and of zero, and prints the summing nodes at the end (design review R5:
* they charge through Rb for ~2.5 ms, and the amplifier must work meanwhile).
* Cost (fourth whole sign-off run, 8 runs at once on 8 cores): 105,461 time points and 363 s at
* slow_cold; at typ ngspice stopped after 4,805 points (timestep too small at a phase edge).
.include fixture.inc
.include clock.inc
.param v_start = 0 t_ramp = 10u
.save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(c1)
.tran 0.1u 1.5m 0 50n
.control
run
.include phasecheck.inc
let voutp = v(outp)
let voutn = v(outn)
let vsp = v(xdut.sp)
let vsn = v(xdut.sn)
set wr_singlescale
set wr_vecnames
wrdata startup.dat voutp voutn vsp vsn
let points = length(time)
print points
.endc
.end
