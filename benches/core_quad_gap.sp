* core_quad_gap: the quads' make-before-break judged from the nodes they switch
.param vdd = 1.2 iref = 2u tper = 10u tedge = 100p t0 = 0.1u ib = 3u
.param v_o1 = 0.766
vdd vdd 0 dc {vdd}

* BIAS
* VCASN and VCASP from the bias block, as in core_drv_q: each swap draws the incoming gates'
* charge from their decaps, which bumps the rails the quads' gates settle on
iiref vdd iref {iref}
rirefp vdd iref 100meg
xbias iref vbp_tail vbp_pc vbn_sink vbn_sc vcasn vcasp vbn2 vbn_cm vcmi vcmo vdd 0 bias
.include ../cells/bias.sp

* PHASES
* The chip's 10 us period, so the rails recover between swaps as in the amplifier
vq1 q1_in 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper / 2 - tedge} {tper})
vq2 q2_in 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tper / 2 - tedge} {tper})
xbuf_q1 q1 q1_in vdd 0 sg13g2_buf_1
xbuf_q2 q2 q2_in vdd 0 sg13g2_buf_1

* DRIVERS
xdqn q1 q2 gn1 gn2 vcasn vdd 0 drv_qn
xdqp q1 q2 gp1 gp2 vcasp vdd 0 drv_qp
* Gate wires
xcw_gn1 gn1 0 cparasitic c=10f
xcw_gn2 gn2 0 cparasitic c=10f
xcw_gp1 gp1 0 cparasitic c=10f
xcw_gp2 gp2 0 cparasitic c=10f

* QUADS
* Each switched node fed only by its branch current, as the sink less the pair (fold node) and
* the PMOS load (load node) feed it in the amplifier
* Limits 87 and 52 mV, derived on ideal rails and kept, since a limit is never eased
* A node with no quad device on drifts at ib / Cp, 3 uA over 81-89 fF on a fold node and
* 232-241 fF on a load node (core_quad, extracted), so a 0.1 ns gap adds 3.4-3.7 and 1.2-1.3 mV
* On the bias block's rails, 2 to 6 ns more overlap than the drivers' own reads up to 90.8 mV
* of dip (typ) and 69.2 mV of rise (fast_hot), both at 6 ns (core_quad_skew, extracted): a
* driver with that much extra overlap would fail these rows though it leaves no gap
* A 2 ns gap reads 297-384 and 167-212 mV, so a gap still fails them (Design failures, 46)
isink_fa fa 0 dc {ib}
isink_fb fb 0 dc {ib}
isrc_la vdd la dc {ib}
isrc_lb vdd lb dc {ib}
vo1p o1p 0 dc {v_o1}
vo1n o1n 0 dc {v_o1}
xqn fa fb o1p o1n gn1 gn2 0 quad_n
xqp la lb o1p o1n gp1 gp2 vdd quad_p

.save v(q1) v(fa) v(fb) v(la) v(lb)
* Gear in both gap benches: the trapezoidal rule reads the excursions up to 2 mV apart
.option method=gear
* Judged: the swaps at 5.1, 10.1 and 15.1 us, a quarter period either side; the first, from the
* operating point, is not
.tran 5p 20u 0 0.2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata quad.dat v(q1) v(fa) v(fb) v(la) v(lb)
.endc
.end
