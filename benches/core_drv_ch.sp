* core_drv_ch: drv_ch driving its real load, the gates of both choppers (two chop_tg: CH_IN and
* CH_FB), alone (rows drv_gap and drv_edge of the core configuration).
* c1 and c2 come as in the chip (sprquad architecture, Clocking): logic levels with 100 ps edges
* into kit buffers (sg13g2_buf_1 on the same supply), non-overlapping, low together for 312 ns at
* each swap. The period is cut to 2 us (the chip's is 10 us): the drivers hold no state longer
* than an edge, so only the edges count. The choppers' signal sides sit at their common modes
* behind 1 kOhm (the bridge's source resistance; CH_FB the same), so the gate charge meets
* channels at their working levels.
* Figures, over both swaps (phase 1 to 2 and back):
* - gap_ns: the non-overlap at the gates, the least of: ph2 rising through VDD/2 after ph1 fell
*   through it (NMOS side), ph2_b falling through VDD/2 after ph1_b rose through it (PMOS side),
*   and the same for the swap back. Negative if the two phases' gates are ever both on.
* - edge_ns: the slowest 10-90% edge of ph1, ph1_b, ph2, ph2_b.
* - skew_ns: the largest distance between the VDD/2 crossings of ph and ph_b of one edge.
* Cost at typ (extracted drv_ch and chop_tg, core sign-off run): 2.6 us simulated, 4.2 s.
.param vdd = 1.2 tper = 2u tdead = 312n tedge = 100p t0 = 0.1u
vdd vdd 0 dc {vdd}
vc1 c1_in 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper / 2 - tdead - tedge} {tper})
vc2 c2_in 0 pulse(0 {vdd} {t0 + tper / 2} {tedge} {tedge} {tper / 2 - tdead - tedge} {tper})
xbuf_c1 c1 c1_in vdd 0 sg13g2_buf_1
xbuf_c2 c2 c2_in vdd 0 sg13g2_buf_1
xdut c1 c2 ph1 ph1_b ph2 ph2_b vdd 0 drv_ch
* the wires to both choppers, as cells/sprquad.sp estimates them (150 um of Metal2 a net)
xcw_ph1 ph1 0 cparasitic c=20f
xcw_ph1_b ph1_b 0 cparasitic c=20f
xcw_ph2 ph2 0 cparasitic c=20f
xcw_ph2_b ph2_b 0 cparasitic c=20f
* the two choppers, as in cells/sprquad.sp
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
* swap 1 -> 2 (c1 falls at t0 + 0.69 us, c2 rises at t0 + 1 us)
.meas tran n1f when v(ph1)={vdd / 2} fall=1
.meas tran n2r when v(ph2)={vdd / 2} rise=1
.meas tran p1r when v(ph1_b)={vdd / 2} rise=1
.meas tran p2f when v(ph2_b)={vdd / 2} fall=1
* swap 2 -> 1 (c2 falls at t0 + 1.69 us, c1 rises at t0 + 2 us)
.meas tran n2f when v(ph2)={vdd / 2} fall=1
.meas tran n1r when v(ph1)={vdd / 2} rise=2
.meas tran p2r when v(ph2_b)={vdd / 2} rise=1
.meas tran p1f when v(ph1_b)={vdd / 2} fall=2
.meas tran gap_ns param='1e9 * min(min(n2r - n1f, p2f - p1r), min(n1r - n2f, p1f - p2r))'
.meas tran skew_ns param='1e9 * max(max(abs(n1f - p1r), abs(n2r - p2f)), max(abs(n2f - p2r), abs(n1r - p1f)))'
* 10-90% edges, the same eight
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
