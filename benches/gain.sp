* gain: closed-loop gain of sprquad at 1 kHz, 3 mV peak, chopped at 100 kHz, transient
* (rows func_typ and gain). The whole amplifier with the clock generator co-simulated.
* The post script (meas/gain.py) takes the 1 kHz Fourier components of the differential input (at
* the amplifier's pins inp/inn, behind the bridge's 1 kOhm; 2.976 mV of the 3 mV source) and
* output over the last whole 1 kHz period (whole chopping periods too) and prints gain_db, the
* phase (a sign slip reads 180), the quad gates' overlap and gap at every transition (R1, R2),
* the same judged from the quad devices' drain currents (R16: no fold or load node may be left
* with both of its devices below 10% of its branch current), and the fold nodes' deepest dip.
* Cost at typ (fourth whole sign-off run, 8 runs at once on 8 cores): 89,339 time points, 268 s.
.include fixture.inc
.include clock.inc
.param vsig = 3m fsig = 1k
.save v(inp) v(inn) v(outp) v(outn) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2) v(c1)
.save v(xdut.fa) v(xdut.fb)
.save @n.xdut.xqn.xm_qn_ap.nsg13_lv_nmos[ids] @n.xdut.xqn.xm_qn_an.nsg13_lv_nmos[ids]
.save @n.xdut.xqn.xm_qn_bn.nsg13_lv_nmos[ids] @n.xdut.xqn.xm_qn_bp.nsg13_lv_nmos[ids]
.save @n.xdut.xqp.xm_qp_ap.nsg13_lv_pmos[ids] @n.xdut.xqp.xm_qp_an.nsg13_lv_pmos[ids]
.save @n.xdut.xqp.xm_qp_bn.nsg13_lv_pmos[ids] @n.xdut.xqp.xm_qp_bp.nsg13_lv_pmos[ids]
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
* drain currents: device 1 of each node is driven by g1, device 2 by g2
let ifa1 = @n.xdut.xqn.xm_qn_ap.nsg13_lv_nmos[ids]
let ifa2 = @n.xdut.xqn.xm_qn_an.nsg13_lv_nmos[ids]
let ifb1 = @n.xdut.xqn.xm_qn_bn.nsg13_lv_nmos[ids]
let ifb2 = @n.xdut.xqn.xm_qn_bp.nsg13_lv_nmos[ids]
let ila1 = @n.xdut.xqp.xm_qp_ap.nsg13_lv_pmos[ids]
let ila2 = @n.xdut.xqp.xm_qp_an.nsg13_lv_pmos[ids]
let ilb1 = @n.xdut.xqp.xm_qp_bn.nsg13_lv_pmos[ids]
let ilb2 = @n.xdut.xqp.xm_qp_bp.nsg13_lv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata gain.dat vid vod g1n g2n g1p g2p vfa vfb ifa1 ifa2 ifb1 ifb2 ila1 ila2 ilb1 ilb2
let points = length(time)
print points
.endc
.end
