* cmfb_rail: common-mode loop's start from both outputs at a rail
.include fixture.inc
.include clock.inc
* Outputs held at rail x VDD through the operating point, released at t = 0 (0: VSS, 1: VDD)
.param rail = 1
.ic v(outp) = {rail * vdd} v(outn) = {rail * vdd}
.save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.vcmo) v(c1)
.tran 0.1u 0.2m 0 75n
.control
run
.include phasecheck.inc
* meas/startup.py: settled once CM and differential output stay within 50 mV of the
* amplifier's own VDD/2 and of zero, each averaged over a chopping period.
let voutp = v(outp)
let voutn = v(outn)
let vsp = v(xdut.sp)
let vsn = v(xdut.sn)
let vcmo = v(xdut.vcmo)
let out_start = (v(outp)[0] + v(outn)[0]) / 2
print out_start
set wr_singlescale
set wr_vecnames
wrdata startup.dat voutp voutn vsp vsn vcmo
let points = length(time)
print points
.endc
.end
