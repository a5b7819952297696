* core_ota_in: ota_in alone, biased as in the amplifier: gm1, g0 and Cp of its switched nodes
.param vdd = 1.2
vdd vdd 0 dc {vdd}

* BIAS
* The bias block itself, so each corner biases itself as in the amplifier
iiref   vdd iref {iref}
rirefp  vdd iref 100meg
xbias   iref vbp_tail vbp_pc vbn_sink vbn_sc vcasn vcasp vbn2 vbn_cm vcmi vcmo vdd 0 bias
.include ../cells/bias.sp
* 1 uF each: AC ground at the rails
c_tl    vbp_tail vdd 1u
c_sk    vbn_sink 0 1u
c_sc    vbn_sc 0 1u
c_ctl   vctl vdd 1u
c_cmi   vcmi 0 1u
c_pc    vbp_pc vdd 1u
c_cp    vcasp vdd 1u

* LOAD NODES
* vctl: a copy of the load (32u/3u) diode-connected through an on quad_p device (32u/2u on
* VCASP), fed the fold nodes' current, so the loads carry the sinks' excess over the pair as the
* CMFB sets them
* lr then sits where the amplifier's load nodes do: the loads' Vsd is VCASP's diode Vsg less the
* quad device's, and the load's gds in weak inversion follows both steeply
* g0 at la 0.612 / 0.681 / 0.673 uS at typ / slow_cold / fast_hot, the noise bench's 0.612 /
* 0.680 / 0.679 uS (extracted)
xm_rld  lr vctl vdd vdd sg13_lv_pmos w=32u l=3u ng=4
xm_rqp  vctl vcasp lr vdd sg13_lv_pmos w=32u l=2u ng=4
f_bra   vctl 0 v_fa -0.5
f_brb   vctl 0 v_fb -0.5
* la and lb follow lr through a unity buffer, so the copy adds nothing to their g0
e_lr    lrb 0 lr 0 1

* BLOCK
* Gates at vcmi through the differential test sources
* Fold nodes at 0.38 VDD, as the VCASN replica holds them
* 0.410 / 0.455 / 0.500 V at slow_cold / typ / fast_hot (loop_dm operating point)
* Load nodes at lr
v_dd    dvdd vdd dc 0
v_sp    sp vcmi dc 0 ac 0
v_sn    sn vcmi dc 0 ac 0
v_fa    fa 0 dc {0.38 * vdd} ac 0
v_fb    fb 0 dc {0.38 * vdd} ac 0
v_la    la lrb dc 0 ac 0
v_lb    lb lrb dc 0 ac 0
xdut    sp sn fa fb la lb vbp_tail vbp_pc vbn_sink vbn_sc vctl dvdd 0 ota_in
.control
op
* Currents from the bench sources
* A source's current flows into its + node from the circuit
* Loads into la/lb, the block's supply through v_dd, the fold sources' share
let i_load_ua = 1e6 * (i(v_la) + i(v_lb)) / 2
let i_tail_ua = -1e6 * i(v_dd) - 2 * i_load_ua
let i_sink_ua = i_tail_ua / 2 - 1e6 * (i(v_fa) + i(v_fb)) / 2
print i_tail_ua i_sink_ua i_load_ua
* Vsd of the pair and its cascodes, fa side
let vsd_pair_v = v(xdut.tail) - v(xdut.da)
let vsd_pc_v = v(xdut.da) - v(fa)
print vsd_pair_v vsd_pc_v
let vsd_load_v = v(vdd) - v(la)
print vsd_load_v
* gm1 at 1 kHz: one input device's gm, fold nodes shorted by their sources (plot ac1)
alter v_sp acmag = 0.5
alter v_sn acmag = 0.5
alter v_sn acphase = 180
ac lin 1 1k 1k
let gm1_us = 1e6 * abs(i(v_fb) - i(v_fa))
print gm1_us
* g0 at each switched node, 1 kHz, input AC-grounded (plots ac2 to ac5)
alter v_sp acmag = 0
alter v_sn acmag = 0
alter v_fa acmag = 1
ac lin 1 1k 1k
let g0_us = -1e6 * real(i(v_fa))
alter v_fa acmag = 0
alter v_fb acmag = 1
ac lin 1 1k 1k
let g0_us = -1e6 * real(i(v_fb))
alter v_fb acmag = 0
alter v_la acmag = 1
ac lin 1 1k 1k
let g0_us = -1e6 * real(i(v_la))
alter v_la acmag = 0
alter v_lb acmag = 1
ac lin 1 1k 1k
let g0_us = -1e6 * real(i(v_lb))
alter v_lb acmag = 0
* Cp of each fold node at 100 MHz, above the OTA's loops (plots ac6, ac7; Design failures, 13)
* Within 3% of the largest over 1 MHz to 1 GHz, the pair cascodes' source pole being near 200 MHz
* 93.0 fF at 250 MHz against 90.5, 74.7 fF below 10 MHz (extracted ota_in, typ, one .ac sweep)
alter v_fa acmag = 1
ac lin 1 100meg 100meg
let cp_ff = -1e15 * imag(i(v_fa)) / (2 * pi * 100e6)
alter v_fa acmag = 0
alter v_fb acmag = 1
ac lin 1 100meg 100meg
let cp_ff = -1e15 * imag(i(v_fb)) / (2 * pi * 100e6)
let g0_fa_us = ac2.g0_us
let g0_fb_us = ac3.g0_us
let g0_la_us = ac4.g0_us
let g0_lb_us = ac5.g0_us
let cp_fa_ff = ac6.cp_ff
let cp_fb_ff = ac7.cp_ff
* The worse of each pair
let g0_fold_us = (g0_fa_us ge g0_fb_us) * g0_fa_us + (g0_fa_us lt g0_fb_us) * g0_fb_us
let g0_load_us = (g0_la_us ge g0_lb_us) * g0_la_us + (g0_la_us lt g0_lb_us) * g0_lb_us
let cp_fold_ff = (cp_fa_ff ge cp_fb_ff) * cp_fa_ff + (cp_fa_ff lt cp_fb_ff) * cp_fb_ff
print g0_fa_us g0_fb_us g0_la_us g0_lb_us g0_fold_us g0_load_us
print cp_fa_ff cp_fb_ff cp_fold_ff
.endc
.end
