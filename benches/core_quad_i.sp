* core_quad_i: the quads' make-before-break judged from their devices' drain currents (design
* review R16), drv_qn with quad_n and drv_qp with quad_p, alone (rows quad_n_gap and quad_p_gap
* of the core configuration). The post script (meas/quadtiming.py) counts a device as
* conducting while it carries more than 10% of its node's branch current, and prints the longest
* time at any transition with both devices of the node below that (ioff_max_ns: a fold or load
* node left with no path) and the overlaps (iov_min_ns, iov_max_ns).
* Bias as in the amplifier at the corner (the corner's parameters, as in core_drv_q): fa is fed
* only by a 3 uA sink, as the fold node is by its cascoded sink less the cascoded pair (both
* current sources), so a gap lets it fall; fb is held at O1 (no Vds: its devices carry nothing),
* so each of quad_n's o1 sources reads one device of fa. quad_p likewise: la fed by a 3 uA
* source from vdd, lb held at O1. VCASN, VCASP from sources; q1, q2 as in core_drv_q (kit
* buffers, 100 ps edges, a 2 us period); the gate wires as cells/sprquad.sp estimates them.
* Caveat: a drawn quad's extraction renumbers its devices, so the currents are the o1 sources'
* terminal currents, which carry the gates' coupling as well as the channel's (about -6 uA for
* ~2 ns at each swap, typ): the 10% test then reads 1.2-2.0 ns of "gap" that the channel
* currents of the schematic do not show (signoff/pending, sprquad_core:spec:quad_gap).
* Cost at typ: 5 us simulated, two swaps a period, two periods judged.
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
xcw_gn1 gn1 0 cparasitic c=10f
xcw_gn2 gn2 0 cparasitic c=10f
xcw_gp1 gp1 0 cparasitic c=10f
xcw_gp2 gp2 0 cparasitic c=10f
* quad_n: fa from a 3 uA sink, fb at O1; its o1 sources read fa's two devices
isink_fa fa 0 dc 3u
vfb fb 0 dc {v_o1}
von_p o1p_n 0 dc {v_o1}
von_n o1n_n 0 dc {v_o1}
xqn fa fb o1p_n o1n_n gn1 gn2 0 quad_n
* quad_p: la from a 3 uA source, lb at O1
isrc_la vdd la dc 3u
vlb lb 0 dc {v_o1}
vop_p o1p_p 0 dc {v_o1}
vop_n o1n_p 0 dc {v_o1}
xqp la lb o1p_p o1n_p gp1 gp2 vdd quad_p
.save i(von_p) i(von_n) i(vop_p) i(vop_n) v(fa) v(la)
* gear integration: with the trapezoidal rule the currents through the ideal o1 sources rang
* +-8 uA from step to step (the sources drive the quads' drain capacitance directly)
.option method=gear
.tran 5p 5.1u 0 0.2n
.control
run
* device 1 of each node is the one driven by g1 (fa -> o1p, la -> o1p)
let ifa1 = -i(von_p)
let ifa2 = -i(von_n)
let ila1 = i(vop_p)
let ila2 = i(vop_n)
set wr_singlescale
set wr_vecnames
wrdata quad.dat ifa1 ifa2 ila1 ila2
.endc
.end
