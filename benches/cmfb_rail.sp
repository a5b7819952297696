* cmfb_rail: the common-mode loop's start from both outputs at a rail (sprquad architecture,
* Start-up: the CMFB loop has no stable wrong state), a row of the project's own. The supply is
* up and the clock running; the operating point holds both outputs at rail x VDD (.ic, released
* at t = 0: rail = 0 starts them at VSS, rail = 1 at VDD). The post script (meas/startup.py)
* finds when the output common mode and the differential output, each averaged over a chopping
* period, stay within 50 mV of the amplifier's own VDD/2 (v(xdut.vcmo)) and of zero.
* Cost at typ (whole sign-off run of the extracted core, 8 runs at once on 8 cores):
* 7,252 time points, 26 s a run.
.include fixture.inc
.include clock.inc
.param rail = 1
.ic v(outp) = {rail * vdd} v(outn) = {rail * vdd}
.save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(xdut.vcmo) v(c1)
.tran 0.1u 0.2m 0 75n
.control
run
.include phasecheck.inc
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
