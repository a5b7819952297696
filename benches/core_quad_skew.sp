* core_quad_skew: the gap bench with one driver of each kind skewed, run by hand
.param vdd = 1.2 iref = 2u tper = 10u tedge = 100p t0 = 0.1u ib = 3u skew = 0
.param v_o1 = 0.766
vdd vdd 0 dc {vdd}

* BIAS
* A bias block for each driver pair, as in the gap bench: each pair's rails carry one quad's
* gates, as the chip's do
iiref_a vdd iref_a {iref}
rirefp_a vdd iref_a 100meg
xbias_a iref_a vbp_tail_a vbp_pc_a vbn_sink_a vbn_sc_a vcasn_a vcasp_a vbn2_a vbn_cm_a vcmi_a
+ vcmo_a vdd 0 bias
iiref_b vdd iref_b {iref}
rirefp_b vdd iref_b 100meg
xbias_b iref_b vbp_tail_b vbp_pc_b vbn_sink_b vbn_sc_b vcasn_b vcasp_b vbn2_b vbn_cm_b vcmi_b
+ vcmo_b vdd 0 bias
.include ../cells/bias.sp

* PHASES
* The chip's 10 us period
* Driver pair a gets phase 1 widened by skew at both ends
vq1 q1_in 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper / 2 - tedge} {tper})
vq2 q2_in 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tper / 2 - tedge} {tper})
vq1a q1a_in 0 pulse(0 {vdd} {t0 - skew} {tedge} {tedge} {tper / 2 - tedge + 2 * skew} {tper})
vq2a q2a_in 0 pulse({vdd} 0 {t0 - skew} {tedge} {tedge} {tper / 2 - tedge + 2 * skew} {tper})
xbuf_q1 q1 q1_in vdd 0 sg13g2_buf_1
xbuf_q2 q2 q2_in vdd 0 sg13g2_buf_1
xbuf_q1a q1a q1a_in vdd 0 sg13g2_buf_1
xbuf_q2a q2a q2a_in vdd 0 sg13g2_buf_1

* DRIVERS
xdqn_a q1a q2a gn1_a gn2_a vcasn_a vdd 0 drv_qn
xdqn_b q1 q2 gn1_b gn2_b vcasn_b vdd 0 drv_qn
xdqp_a q1a q2a gp1_a gp2_a vcasp_a vdd 0 drv_qp
xdqp_b q1 q2 gp1_b gp2_b vcasp_b vdd 0 drv_qp
* Gate wires
xcw_gn1_a gn1_a 0 cparasitic c=10f
xcw_gn2_a gn2_a 0 cparasitic c=10f
xcw_gn1_b gn1_b 0 cparasitic c=10f
xcw_gn2_b gn2_b 0 cparasitic c=10f
xcw_gp1_a gp1_a 0 cparasitic c=10f
xcw_gp2_a gp2_a 0 cparasitic c=10f
xcw_gp1_b gp1_b 0 cparasitic c=10f
xcw_gp2_b gp2_b 0 cparasitic c=10f

* QUADS
* The "more" pair takes g1 from a, g2 from b: skew more overlap at both swaps. The "less" pair
* takes g1 from b, g2 from a: skew less, a gap once skew passes the drivers' own overlap.
isink_fa_more fa_more 0 dc {ib}
isink_fb_more fb_more 0 dc {ib}
isink_fa_less fa_less 0 dc {ib}
isink_fb_less fb_less 0 dc {ib}
isrc_la_more vdd la_more dc {ib}
isrc_lb_more vdd lb_more dc {ib}
isrc_la_less vdd la_less dc {ib}
isrc_lb_less vdd lb_less dc {ib}
vo1p o1p 0 dc {v_o1}
vo1n o1n 0 dc {v_o1}
xqn_more fa_more fb_more o1p o1n gn1_a gn2_b 0 quad_n
xqn_less fa_less fb_less o1p o1n gn1_b gn2_a 0 quad_n
xqp_more la_more lb_more o1p o1n gp1_a gp2_b vdd quad_p
xqp_less la_less lb_less o1p o1n gp1_b gp2_a vdd quad_p

.save v(q1) v(fa_more) v(fb_more) v(fa_less) v(fb_less) v(la_more) v(lb_more) v(la_less)
+ v(lb_less)
* Gear in both gap benches: the trapezoidal rule reads the excursions up to 2 mV apart
.option method=gear
* Judged as in the gap bench: the swaps at 5.1, 10.1 and 15.1 us
.tran 5p 20u 0 0.2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata quad.dat v(q1) v(fa_more) v(fb_more) v(fa_less) v(fb_less) v(la_more) v(lb_more)
+ v(la_less) v(lb_less)
.endc
.end
