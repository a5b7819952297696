* sprquad: the bridge front end, assembled
.include chop_tg.sp
.include drv_ch.sp
.include cnet.sp
.include ota_in.sp
.include quad_n.sp
.include quad_p.sp
.include drv_qn.sp
.include drv_qp.sp
.include stage2.sp
.include cmfb.sp
.include bias.sp
.include sreset.sp
.subckt sprquad vdd vss inp inn outp outn iref c1 c2 q1 q2 rs
* CHOPPERS
xdch  c1 c2 ph1 ph1_b ph2 ph2_b vdd vss drv_ch
* Phase wires, estimated until the core is placed and wired: one driver feeds CH_IN at the input
* pins and CH_FB beside the output stage, ~150 um of Metal2 at ~0.13 fF/um
xcw_ph1 ph1 vss cparasitic c=20f
xcw_ph1_b ph1_b vss cparasitic c=20f
xcw_ph2 ph2 vss cparasitic c=20f
xcw_ph2_b ph2_b vss cparasitic c=20f
* Phase 1 (c1, q1): CH_IN and the quads straight; phase 2 both crossed, so c x q = +1
* CH_FB takes outn on its a_p side: in phase 1 sp sees outn through Cfb, the inverting path
* (sp up, o1p down, outp up)
xchin inp inn cip cin ph1 ph1_b ph2 ph2_b vdd vss chop_tg
xchfb outn outp fbp fbn ph1 ph1_b ph2 ph2_b vdd vss chop_tg
xcnet cip cin fbp fbn sp sn vcmi vss cnet
* Fast start: 100 kOhm beside Rb while RS is high
* Beside cnet, its sp/sn wires inside cnet's 50 fF estimate
xsr   sp sn vcmi rs vdd vss sreset
* RS wire from the clock generator, estimated: ~100 um at ~0.1 fF/um
xcw_rs rs vss cparasitic c=10f

* OTA
xota  sp sn fa fb la lb vbp_tail vbp_pc vbn_sink vbn_sc vctl vdd vss ota_in
* Fold and load wires, estimated: ~40 um of Metal1/2 at ~0.1 fF/um
xcw_fa fa vss cparasitic c=4f
xcw_fb fb vss cparasitic c=4f
xcw_la la vss cparasitic c=4f
xcw_lb lb vss cparasitic c=4f
xqn   fa fb o1p o1n gn1 gn2 vss quad_n
xqp   la lb o1p o1n gp1 gp2 vdd quad_p
xdqn  q1 q2 gn1 gn2 vcasn vdd vss drv_qn
xdqp  q1 q2 gp1 gp2 vcasp vdd vss drv_qp
* Quad gate wires, estimated: ~100 um at ~0.1 fF/um
xcw_gn1 gn1 vss cparasitic c=10f
xcw_gn2 gn2 vss cparasitic c=10f
xcw_gp1 gp1 vss cparasitic c=10f
xcw_gp2 gp2 vss cparasitic c=10f
xs2   o1p o1n outp outn vbn2 vdd vss stage2
xcm   outp outn vcmo vctl vbn_cm vdd vss cmfb

* BIAS
xbias iref vbp_tail vbp_pc vbn_sink vbn_sc vcasn vcasp vbn2 vbn_cm vcmi vcmo vdd vss bias
.ends sprquad
