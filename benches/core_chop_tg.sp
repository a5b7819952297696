* core_chop_tg: on-resistance of one transmission gate of chop_tg, alone (rows chop_ron_in and
* chop_ron_fb of the core configuration). Sprquad architecture, Operating points: CH_IN passes
* the bridge's 0.5 V common mode, CH_FB passes VDD/2; Ron <= 1 kOhm at every corner (the Ron line
* of the noise budget and the time-constant line of the gain budget).
* Phase 1 held from the rails: ph1 and ph2_b high, ph1_b and ph2 low, each through 1 kOhm in
* place of a driver's output stage (no gate current flows at DC, so the gates sit at the rails).
* One copy of the cell at each common mode: the straight gate a_p-b_p (xmn_pp, xmp_pp) carries
* +-0.5 mV about the common mode, the other terminals sit at the common mode, so the crossed
* gates (off) carry nothing. Ron = 1 mV / I. Figures in Ohm.
* Coupling imbalance (design review R13): a third copy, held in phase 1 at 0.5 V with its four
* terminals held by bench sources, gets 1 V AC on one phase line at a time; the coupling from
* that line to each b terminal (the Cin side, which reaches the summing nodes through Cin) is
* Im(I)/w at 1 MHz, and dc_ph_ff is the largest |C(line -> b_p) - C(line -> b_n)| over the four
* lines, in fF (the offset budget allows ~0.1 fF between the phases' couplings to SP and SN).
* Cost: one operating point and four one-point .ac, about a second at every corner.
.param vdd = 1.2
.param vcm_in = 0.5 dv = 1m
vdd vdd 0 dc {vdd}
rg_ph1 ph1 vdd 1k
rg_ph1_b ph1_b 0 1k
rg_ph2 ph2 0 1k
rg_ph2_b ph2_b vdd 1k
* CH_IN's common mode (the bridge's outputs)
va_in a_p_in 0 dc {vcm_in + dv / 2}
vb_in b_p_in 0 dc {vcm_in - dv / 2}
van_in a_n_in 0 dc {vcm_in}
vbn_in b_n_in 0 dc {vcm_in}
xin a_p_in a_n_in b_p_in b_n_in ph1 ph1_b ph2 ph2_b vdd 0 chop_tg
* CH_FB's common mode (VCMO = VDD/2)
va_fb a_p_fb 0 dc {vdd / 2 + dv / 2}
vb_fb b_p_fb 0 dc {vdd / 2 - dv / 2}
van_fb a_n_fb 0 dc {vdd / 2}
vbn_fb b_n_fb 0 dc {vdd / 2}
xfb a_p_fb a_n_fb b_p_fb b_n_fb ph1 ph1_b ph2 ph2_b vdd 0 chop_tg
* the coupling copy: phase lines from bench sources (phase 1), terminals held at 0.5 V
vc_ph1 c_ph1 0 dc {vdd} ac 0
vc_ph1_b c_ph1_b 0 dc 0 ac 0
vc_ph2 c_ph2 0 dc 0 ac 0
vc_ph2_b c_ph2_b 0 dc {vdd} ac 0
vc_ap c_ap 0 dc {vcm_in}
vc_an c_an 0 dc {vcm_in}
vc_bp c_bp 0 dc {vcm_in}
vc_bn c_bn 0 dc {vcm_in}
xcp c_ap c_an c_bp c_bn c_ph1 c_ph1_b c_ph2 c_ph2_b vdd 0 chop_tg
.control
op
let ron_in_ohm = 1e-3 / (-i(va_in))
let ron_fb_ohm = 1e-3 / (-i(va_fb))
print ron_in_ohm ron_fb_ohm

alter vc_ph1 acmag = 1
ac lin 1 1meg 1meg
let d1 = abs(imag(i(vc_bp) - i(vc_bn))) / 6.283185307e6 * 1e15
alter vc_ph1 acmag = 0
alter vc_ph1_b acmag = 1
ac lin 1 1meg 1meg
let d2 = abs(imag(i(vc_bp) - i(vc_bn))) / 6.283185307e6 * 1e15
alter vc_ph1_b acmag = 0
alter vc_ph2 acmag = 1
ac lin 1 1meg 1meg
let d3 = abs(imag(i(vc_bp) - i(vc_bn))) / 6.283185307e6 * 1e15
alter vc_ph2 acmag = 0
alter vc_ph2_b acmag = 1
ac lin 1 1meg 1meg
let d4 = abs(imag(i(vc_bp) - i(vc_bn))) / 6.283185307e6 * 1e15
let c_ph2b_bp_ff = abs(imag(i(vc_bp))) / 6.283185307e6 * 1e15
let dc_ph_ff = max(max(ac1.d1, ac2.d2), max(ac3.d3, d4))
print c_ph2b_bp_ff dc_ph_ff
.endc
.end
