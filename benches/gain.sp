* gain: closed-loop gain of sprquad at 1 kHz, 3 mV peak, chopped at 100 kHz, transient
* (rows func_typ and gain; full_scale_thd at 7.5 mV). The whole amplifier with the clock
* generator co-simulated.
* The post script (meas/gain.py) takes the 1 kHz Fourier components of the differential input (at
* the amplifier's pins inp/inn, behind the bridge's 1 kOhm; 2.976 mV of the 3 mV source) and
* output over the last whole 1 kHz period (whole chopping periods too) and prints gain_db, the
* phase (a sign slip reads 180), gain_bridge_db against the 3 mV source in series with the
* bridge, vod's H2, H3 and THD (harmonics 2 to 5) and each output's extremes in the same period
* (with vsig set a run, the linearity rows), the summing nodes' mean against VCMI and their
* difference over the last 0.5 ms, the quad gates' overlap and gap at every transition (R1, R2),
* and the fold nodes' deepest dip (a fold node left with no conducting quad device falls at the
* sink's current over its capacitance; the quads' timing from their drain currents, design review
* R16, is judged on the drawn quads and drivers in signoff/sprquad_core.toml).
* The operating point comes through the DC-only path (dcpath.inc), released in the first
* microsecond, so the run starts unrailed whatever the mismatch or the layout's asymmetry.
* Cost at typ (whole sign-off run of the extracted core, 8 runs at once on 8 cores):
* 45,088 time points, 140 s.
.include fixture.inc
.include clock.inc
.include dcpath.inc
.param vsig = 3m fsig = 1k
.save v(inp) v(inn) v(outp) v(outn) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2) v(c1)
.save v(xdut.fa) v(xdut.fb) v(brp) v(brn) v(xdut.sp) v(xdut.sn) v(xdut.vcmi)
.tran 0.1u 1.2m 0 75n
.control
run
.include phasecheck.inc
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let g1n = v(xdut.gn1)
let g2n = v(xdut.gn2)
let g1p = v(xdut.gp1)
let g2p = v(xdut.gp2)
let vfa = v(xdut.fa)
let vfb = v(xdut.fb)
let vsrc = v(inp) - v(brp) - v(inn) + v(brn)
let vsp = v(xdut.sp)
let vsn = v(xdut.sn)
let vcmi = v(xdut.vcmi)
let voutp = v(outp)
let voutn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata gain.dat vid vod g1n g2n g1p g2p vfa vfb vsrc vsp vsn vcmi voutp voutn
let points = length(time)
print points
.endc
.end
