* noise: in-band input noise of sprquad, bridge included, a labelled estimate (rows noise and
* noise_stretch): ngspice has no periodic noise analysis and its devices are silent in transient,
* so the estimate is the unchopped .noise density at f_chop (held phase 1: hold.inc, R8; DC-only
* operating-point path: dcpath.inc, R9; operating point printed and checked: oppoint.inc) plus,
* in power, both quads' indirect terms 2 f_chop Cp Vn(f) / gm1 at each in-band frequency
* (the switching-pair model of Darabi and Abidi, "Noise in RF-CMOS mixers: a simple physical
* model", IEEE JSSC, Jan. 2000) and their direct terms g0 Vn(f) / (2 gm1) (design review R14:
* the node's conductance besides its quad turns the pair's noise into current). The post script
* (meas/noise.py) prints each part (bridge, CH_IN, Rb, OTA and the rest at f_chop, the OTA's
* devices split into thermal and flicker; each quad node's indirect and direct terms) and their
* sum, and the same two quad terms with the pairs' Vos (3 sigma) in place of Vn, in uV (the
* offset budget's lines; sprquad architecture, Budgets).
*   Cp: the capacitance on each fold and load node, Im(Y)/w at 100 MHz (far above the loops,
*       whose gain near 2 MHz made Im(Y) negative at slow_cold) from a 1 A AC current
*       injected into the node (schematic now: device junctions from w and ng, estimated wire).
*   Vn: the gate-referred noise of one quad device, from a replica of each quad cell biased at
*       the branch current (3 uA, common source, gate biased from its drain through 1 GH),
*       times sqrt(2) for the pair.
*   g0: each switched node's conductance besides its quad, from the operating point
*       (oppoint.inc).
*   gm1: the input device's gm at the operating point.
* Cost at typ (fourth whole sign-off run): three .noise and four one-point .ac analyses, 6 s.
.include fixture.inc
.include hold.inc
.include dcpath.inc
* Cp probes (AC only).
icp_fa 0 xdut.fa dc 0 ac 0
icp_fb 0 xdut.fb dc 0 ac 0
icp_la 0 xdut.la dc 0 ac 0
icp_lb 0 xdut.lb dc 0 ac 0
* Replica of quad_n: straight pair on (g1), fa and fb at 0 V; the device fa->o1p is the one read.
xqrn 0 0 rn_d1 rn_d2 rn_g 0 0 quad_n
irn_d1 vdd rn_d1 3u
vrn_d2 rn_d2 0 0.4
lrn_b rn_d1 rn_gb 1e9
crn_b rn_gb 0 1u
vqn_in rn_g rn_gb dc 0 ac 1
* Replica of quad_p: straight pair on (g1 low), la and lb at vdd; the device la->o1p is read.
xqrp vdd vdd rp_d1 rp_d2 rp_g vdd vdd quad_p
irp_d1 rp_d1 0 3u
vrp_d2 rp_d2 0 0.7
lrp_b rp_d1 rp_gb 1e9
crp_b rp_gb vdd 1u
vqp_in rp_g rp_gb dc 0 ac 1
.control
op
.include oppoint.inc
let gm1 = @n.xdut.xota.xm_in_p.nsg13_lv_pmos[gm]
let fchop = 1e5
let g0_fa = g0_fa_us * 1e-6
let g0_fb = g0_fb_us * 1e-6
let g0_la = g0_la_us * 1e-6
let g0_lb = g0_lb_us * 1e-6
print gm1 fchop g0_fa g0_fb g0_la g0_lb > quad.txt
noise v(outp, outn) vtsp lin 1 100k 100k 1
* A one-point .noise (with a summary point, so each device's part is kept) makes one plot,
* noise1; each later .noise makes a spectrum and an integral.
setplot noise1
print all > noise_fchop.txt
noise v(rn_d1) vqn_in dec 10 1 10k
noise v(rp_d1) vqp_in dec 10 1 10k
setplot noise4
let vn_qn = noise2.inoise_spectrum * sqrt(2)
let vn_qp = noise4.inoise_spectrum * sqrt(2)
set wr_singlescale
set wr_vecnames
wrdata quad_vn.dat vn_qn vn_qp
alter vtsp acmag = 0
alter vtsn acmag = 0
alter icp_fa acmag = 1
ac lin 1 100meg 100meg
let cp_fa = imag(1 / v(xdut.fa)) / (2 * pi * 1e8)
print cp_fa >> quad.txt
alter icp_fa acmag = 0
alter icp_fb acmag = 1
ac lin 1 100meg 100meg
let cp_fb = imag(1 / v(xdut.fb)) / (2 * pi * 1e8)
print cp_fb >> quad.txt
alter icp_fb acmag = 0
alter icp_la acmag = 1
ac lin 1 100meg 100meg
let cp_la = imag(1 / v(xdut.la)) / (2 * pi * 1e8)
print cp_la >> quad.txt
alter icp_la acmag = 0
alter icp_lb acmag = 1
ac lin 1 100meg 100meg
let cp_lb = imag(1 / v(xdut.lb)) / (2 * pi * 1e8)
print cp_lb >> quad.txt
.endc
.end
