* core_drv_q: drv_qn and drv_qp each driving its quad, their rails from the bias block
.param vdd = 1.2 iref = 2u tper = 10u tedge = 100p t0 = 0.1u
.param v_fa = 0.458 v_o1 = 0.766 v_la = 1.032
vdd vdd 0 dc {vdd}

* BIAS
* VCASN and VCASP from the bias block, behind their decaps: each swap draws the incoming gates'
* charge from them, and they recover with ~1 us time constants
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
vfa fa 0 dc {v_fa}
vfb fb 0 dc {v_fa}
vla la 0 dc {v_la}
vlb lb 0 dc {v_la}
vo1p o1p 0 dc {v_o1}
vo1n o1n 0 dc {v_o1}
xqn fa fb o1p o1n gn1 gn2 0 quad_n
xqp la lb o1p o1n gp1 gp2 vdd quad_p

.csparam t0 = {t0} tper = {tper}
.save v(gn1) v(gn2) v(gp1) v(gp2) v(vcasn) v(vcasp) v(vdd)
* Step cap 0.2 ns: at 1 ns the overlaps moved by 0.1 ns from swap to swap
.tran 5p {t0 + tper + 0.1u} 0 0.2n
.control
run
let t_sw1 = t0 - 20n
let t_sw2 = t0 + tper / 2 - 20n
let t_end = t0 + tper - 20n

* Rails before the first swap
meas tran vcasn_v avg v(vcasn) from=0 to=$&t_sw1
meas tran vcasp_v avg v(vcasp) from=0 to=$&t_sw1
meas tran vdd_v avg v(vdd) from=0 to=$&t_sw1
let mid_n = vcasn_v / 2
let mid_p = (vcasp_v + vdd_v) / 2

* Swap to phase 1 (q1 rises at t0), and to phase 2 half a period later
meas tran n1on when v(gn1)=$&mid_n rise=1 td=$&t_sw1
meas tran n1off when v(gn2)=$&mid_n fall=1 td=$&t_sw1
meas tran n2on when v(gn2)=$&mid_n rise=1 td=$&t_sw2
meas tran n2off when v(gn1)=$&mid_n fall=1 td=$&t_sw2
meas tran p1on when v(gp1)=$&mid_p fall=1 td=$&t_sw1
meas tran p1off when v(gp2)=$&mid_p rise=1 td=$&t_sw1
meas tran p2on when v(gp2)=$&mid_p fall=1 td=$&t_sw2
meas tran p2off when v(gp1)=$&mid_p rise=1 td=$&t_sw2
let qn_ov1_ns = 1e9 * (n1off - n1on)
let qn_ov2_ns = 1e9 * (n2off - n2on)
let qp_ov1_ns = 1e9 * (p1off - p1on)
let qp_ov2_ns = 1e9 * (p2off - p2on)

* Never both off
let gn_hi = (v(gn1) + v(gn2) + abs(v(gn1) - v(gn2))) / 2
let gp_lo = (v(gp1) + v(gp2) - abs(v(gp1) - v(gp2))) / 2
meas tran n_hi min gn_hi from=$&t_sw1 to=$&t_end
meas tran p_lo max gp_lo from=$&t_sw1 to=$&t_end
let qn_on_min = n_hi / vcasn_v
let qp_on_min = (vdd_v - p_lo) / (vdd_v - vcasp_v)

* Rail ripple over a period
meas tran vcasn_hi max v(vcasn) from=$&t_sw1 to=$&t_end
meas tran vcasn_lo min v(vcasn) from=$&t_sw1 to=$&t_end
meas tran vcasp_hi max v(vcasp) from=$&t_sw1 to=$&t_end
meas tran vcasp_lo min v(vcasp) from=$&t_sw1 to=$&t_end
let vcasn_ripple_mv = 1e3 * (vcasn_hi - vcasn_lo)
let vcasp_ripple_mv = 1e3 * (vcasp_hi - vcasp_lo)

print qn_ov1_ns qn_ov2_ns qn_on_min qp_ov1_ns qp_ov2_ns qp_on_min
print vcasn_v vcasp_v vcasn_ripple_mv vcasp_ripple_mv
.endc
.end
