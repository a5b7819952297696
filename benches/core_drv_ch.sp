* core_drv_ch: drv_ch driving both choppers' gates, non-overlap and edges
.param vdd = 1.2 tper = 2u tdead = 312n tedge = 100p t0 = 0.1u
vdd vdd 0 dc {vdd}

* PHASES
* As in the chip: 100 ps logic edges into kit buffers, low together for 312 ns at each swap
* Period cut to 2 us from 10 us: the drivers hold no state longer than an edge
vc1 c1_in 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper / 2 - tdead - tedge} {tper})
vc2 c2_in 0 pulse(0 {vdd} {t0 + tper / 2} {tedge} {tedge} {tper / 2 - tdead - tedge} {tper})
xbuf_c1 c1 c1_in vdd 0 sg13g2_buf_1
xbuf_c2 c2 c2_in vdd 0 sg13g2_buf_1
xdut c1 c2 ph1 ph1_b ph2 ph2_b vdd 0 drv_ch
* Phase wires, as cells/sprquad.sp estimates them
xcw_ph1 ph1 0 cparasitic c=20f
xcw_ph1_b ph1_b 0 cparasitic c=20f
xcw_ph2 ph2 0 cparasitic c=20f
xcw_ph2_b ph2_b 0 cparasitic c=20f

* CHOPPERS
* Signal sides at their common modes behind 1k, so the gate charge meets working channels
vbr br 0 dc 0.5
vcm cm 0 dc {vdd / 2}
r_inp br inp 1k
r_inn br inn 1k
r_cip br cip 1k
r_cin br cin 1k
xchin inp inn cip cin ph1 ph1_b ph2 ph2_b vdd 0 chop_tg
r_op cm outp 1k
r_on cm outn 1k
r_fbp cm fbp 1k
r_fbn cm fbn 1k
xchfb outn outp fbp fbn ph1 ph1_b ph2 ph2_b vdd 0 chop_tg

.save v(ph1) v(ph1_b) v(ph2) v(ph2_b) v(c1) v(c2)
.tran 10p 2.6u 0 1n

* GAP AND SKEW
* VDD/2 crossings; gap_ns is negative if both phases' gates are ever on
* Swap 1 -> 2: c1 falls at t0 + 0.69 us, c2 rises at t0 + 1 us
.meas tran n1f when v(ph1)={vdd / 2} fall=1
.meas tran n2r when v(ph2)={vdd / 2} rise=1
.meas tran p1r when v(ph1_b)={vdd / 2} rise=1
.meas tran p2f when v(ph2_b)={vdd / 2} fall=1
* Swap 2 -> 1: c2 falls at t0 + 1.69 us, c1 rises at t0 + 2 us
.meas tran n2f when v(ph2)={vdd / 2} fall=1
.meas tran n1r when v(ph1)={vdd / 2} rise=2
.meas tran p2r when v(ph2_b)={vdd / 2} rise=1
.meas tran p1f when v(ph1_b)={vdd / 2} fall=2
.meas tran gap_ns param='1e9 * min(min(n2r - n1f, p2f - p1r), min(n1r - n2f, p1f - p2r))'
.meas tran skew_ns param='1e9 * max(max(abs(n1f - p1r), abs(n2r - p2f)), max(abs(n2f - p2r), abs(n1r - p1f)))'

* EDGES
* 10-90%, the same eight; edge_ns the slowest
.meas tran e1 trig v(ph1) val={0.9 * vdd} fall=1 targ v(ph1) val={0.1 * vdd} fall=1
.meas tran e2 trig v(ph2) val={0.1 * vdd} rise=1 targ v(ph2) val={0.9 * vdd} rise=1
.meas tran e3 trig v(ph1_b) val={0.1 * vdd} rise=1 targ v(ph1_b) val={0.9 * vdd} rise=1
.meas tran e4 trig v(ph2_b) val={0.9 * vdd} fall=1 targ v(ph2_b) val={0.1 * vdd} fall=1
.meas tran e5 trig v(ph2) val={0.9 * vdd} fall=1 targ v(ph2) val={0.1 * vdd} fall=1
.meas tran e6 trig v(ph1) val={0.1 * vdd} rise=2 targ v(ph1) val={0.9 * vdd} rise=2
.meas tran e7 trig v(ph2_b) val={0.1 * vdd} rise=1 targ v(ph2_b) val={0.9 * vdd} rise=1
.meas tran e8 trig v(ph1_b) val={0.9 * vdd} fall=2 targ v(ph1_b) val={0.1 * vdd} fall=2
.meas tran edge_ns param='1e9 * max(max(max(e1, e2), max(e3, e4)), max(max(e5, e6), max(e7, e8)))'
.end
