* core_drv_q: drv_qn and drv_qp, each driving its quad as in the amplifier, alone (rows
* drv_qn_ov1, drv_qn_ov2, drv_qn_nogap, drv_qp_ov1, drv_qp_ov2, drv_qp_nogap of the core
* configuration). Sprquad architecture, Signal path: the incoming pair on before the outgoing
* pair off, by 1 to 3 ns at every corner, and never both off.
* q1 and q2 come as in the chip (sprquad architecture, Clocking): complementary logic levels
* with 100 ps edges, both changing at one instant, into kit buffers (sg13g2_buf_1 on the same
* supply). The period is cut to 2 us (the chip's is 10 us): the drivers hold no state longer than
* their feedback delay, so only the edges count.
* Load: each driver's own quad (two quad gates on each of g1 and g2), biased as in the amplifier
* at the corner (the corner's parameters: the loop_dm bench's operating point, extracted core), and the
* gate wires as cells/sprquad.sp estimates them (10 fF a net). VCASN and VCASP from sources.
* Figures, at the swap to phase 1 (q1 rises) and back to phase 2 (q2 rises):
* - qn_ov1_ns, qn_ov2_ns: quad_n's overlap, the outgoing gate's fall through VCASN/2 less the
*   incoming gate's rise through it; negative for a gap.
* - qp_ov1_ns, qp_ov2_ns: quad_p's (on = low), the outgoing gate's rise through
*   (VCASP + VDD)/2 less the incoming gate's fall through it.
* - qn_on_min: the lowest level of the higher quad_n gate over both swaps, over VCASN (below 0.5:
*   both gates were below mid-swing at once). qp_on_min: the least depth of the lower quad_p
*   gate below VDD, over VDD - VCASP (below 0.5: both above mid-swing at once).
* Cost at typ (extracted drivers and quads, core sign-off run): 1.3 us simulated, 7.9 s.
.param vdd = 1.2 tper = 2u tedge = 100p t0 = 0.1u
.param v_fa = 0.458 v_o1 = 0.766 v_la = 1.032 v_casn = 0.719 v_casp = 0.621
vdd vdd 0 dc {vdd}
vcasn vcasn 0 dc {v_casn}
vcasp vcasp 0 dc {v_casp}
vq1 q1_in 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper / 2 - tedge} {tper})
vq2 q2_in 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tper / 2 - tedge} {tper})
xbuf_q1 q1 q1_in vdd 0 sg13g2_buf_1
xbuf_q2 q2 q2_in vdd 0 sg13g2_buf_1
xdqn q1 q2 gn1 gn2 vcasn vdd 0 drv_qn
xdqp q1 q2 gp1 gp2 vcasp vdd 0 drv_qp
* the gate wires, as cells/sprquad.sp estimates them
xcw_gn1 gn1 0 cparasitic c=10f
xcw_gn2 gn2 0 cparasitic c=10f
xcw_gp1 gp1 0 cparasitic c=10f
xcw_gp2 gp2 0 cparasitic c=10f
* the quads, biased as in the amplifier
vfa fa 0 dc {v_fa}
vfb fb 0 dc {v_fa}
vla la 0 dc {v_la}
vlb lb 0 dc {v_la}
vo1p o1p 0 dc {v_o1}
vo1n o1n 0 dc {v_o1}
xqn fa fb o1p o1n gn1 gn2 0 quad_n
xqp la lb o1p o1n gp1 gp2 vdd quad_p
.save v(gn1) v(gn2) v(gp1) v(gp2) v(q1) v(q2)
.tran 5p 1.3u 0 0.2n
* swap to phase 1 (q1 rises at t0), and to phase 2 (q2 rises at t0 + tper / 2)
.meas tran n1on when v(gn1)={v_casn / 2} rise=1 td={t0 - 20n}
.meas tran n1off when v(gn2)={v_casn / 2} fall=1 td={t0 - 20n}
.meas tran n2on when v(gn2)={v_casn / 2} rise=1 td={t0 + tper / 2 - 20n}
.meas tran n2off when v(gn1)={v_casn / 2} fall=1 td={t0 + tper / 2 - 20n}
.meas tran qn_ov1_ns param='1e9 * (n1off - n1on)'
.meas tran qn_ov2_ns param='1e9 * (n2off - n2on)'
.meas tran p1on when v(gp1)={(v_casp + vdd) / 2} fall=1 td={t0 - 20n}
.meas tran p1off when v(gp2)={(v_casp + vdd) / 2} rise=1 td={t0 - 20n}
.meas tran p2on when v(gp2)={(v_casp + vdd) / 2} fall=1 td={t0 + tper / 2 - 20n}
.meas tran p2off when v(gp1)={(v_casp + vdd) / 2} rise=1 td={t0 + tper / 2 - 20n}
.meas tran qp_ov1_ns param='1e9 * (p1off - p1on)'
.meas tran qp_ov2_ns param='1e9 * (p2off - p2on)'
* never both off: over both swaps
.meas tran n_hi min par('max(v(gn1), v(gn2))') from={t0 - 20n} to=1.3u
.meas tran p_lo max par('min(v(gp1), v(gp2))') from={t0 - 20n} to=1.3u
.meas tran qn_on_min param='n_hi / v_casn'
.meas tran qp_on_min param='(vdd - p_lo) / (vdd - v_casp)'
.end
