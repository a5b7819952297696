* gain: closed-loop gain of sprquad at 1 kHz, 3 mV peak, chopped at 100 kHz, transient
.include fixture.inc
.include clock.inc
* Operating point through the DC-only path, released in the first microsecond
* The run starts unrailed whatever the mismatch or the layout's asymmetry
.include dcpath.inc
.param vsig = 3m fsig = 1k
.save v(inp) v(inn) v(outp) v(outn) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2) v(c1)
.save v(xdut.fa) v(xdut.fb) v(brp) v(brn) v(xdut.sp) v(xdut.sn) v(xdut.vcmi)
.tran 0.1u 1.2m 0 75n
.control
run
.include phasecheck.inc
* Vectors for meas/gain.py
* vid at the pins, behind the bridge's 1k (2.976 mV of the 3 mV source); vsrc the source itself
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
