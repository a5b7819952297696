* core_chop_tg: on-resistance and phase-line coupling of chop_tg
.param vdd = 1.2
.param vcm_in = 0.5 dv = 1m
vdd vdd 0 dc {vdd}
* Phase 1 held through 1k each, in place of a driver's output stage
rg_ph1 ph1 vdd 1k
rg_ph1_b ph1_b 0 1k
rg_ph2 ph2 0 1k
rg_ph2_b ph2_b vdd 1k

* RON
* One copy at each common mode, Ron = 1 mV / I
* Straight gate a_p-b_p at +-0.5 mV about it, other terminals at it: crossed gates carry nothing
* CH_IN at the bridge's 0.5 V
va_in a_p_in 0 dc {vcm_in + dv / 2}
vb_in b_p_in 0 dc {vcm_in - dv / 2}
van_in a_n_in 0 dc {vcm_in}
vbn_in b_n_in 0 dc {vcm_in}
xin a_p_in a_n_in b_p_in b_n_in ph1 ph1_b ph2 ph2_b vdd 0 chop_tg
* CH_FB at VCMO = VDD/2
va_fb a_p_fb 0 dc {vdd / 2 + dv / 2}
vb_fb b_p_fb 0 dc {vdd / 2 - dv / 2}
van_fb a_n_fb 0 dc {vdd / 2}
vbn_fb b_n_fb 0 dc {vdd / 2}
xfb a_p_fb a_n_fb b_p_fb b_n_fb ph1 ph1_b ph2 ph2_b vdd 0 chop_tg

* COUPLING
* Third copy in phase 1, terminals at 0.5 V, 1 V AC on one phase line at a time
* The b side reaches the summing nodes through Cin
* Offset budget: ~0.1 fF between a line's couplings to b_p and b_n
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
* Ron in Ohm
let ron_in_ohm = 1e-3 / (-i(va_in))
let ron_fb_ohm = 1e-3 / (-i(va_fb))
print ron_in_ohm ron_fb_ohm

* |C(line -> b_p) - C(line -> b_n)| in fF, Im(I)/w at 1 MHz, worst of the four lines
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
