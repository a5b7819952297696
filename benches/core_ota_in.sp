* core_ota_in: ota_in alone, biased as in the amplifier (rows ota_g0_fold, ota_g0_load and
* ota_gm1 of the core configuration). Sprquad architecture, Budgets (offset): the direct term
* g0 Vos / (2 gm1) needs g0 <= 1 uS at each switched node and gm1 >= 250 uS; the indirect term
* bounds the fold node's Cp to 350 fF.
* Bias from kit devices fed by bench currents ({iref} = 2 uA each), the replicas of cells/bias.sp
* and the cmfb diode, so each corner biases itself as the amplifier does:
*   vbp_tail  1/12 self-cascode replica of the tail (2u/2u + 2u/0.5u): tail ~24 uA
*   vbn_sink  sink master 0.8u/4u; vbn_sc the master's gate + 45 kOhm rppd x 2 uA (bias's vnc)
*   vbp_pc    pair cascode replica at its density (16.7u/1u, two fingers, at 2 uA), diode-connected,
*             bulk on its source, under 215 kOhm rppd (0.43 V): the pair's drains sit there
*   vctl      cmfb's diode 10u/3u at half of {iref}: loads ~3.2 uA
*   vcmi      input-device replica 70u/2u under 125 kOhm rppd (0.25 V): the gates' common mode
* Each bias node and vcmi carries a 1 uF bench capacitor (the bias block decouples its rails), so
* they are AC ground. The fold nodes are held at 0.38 VDD (the VCASN replica holds them there:
* 0.410 / 0.455 / 0.500 V at slow_cold / typ / fast_hot, loop_dm operating point) and the load
* nodes at VDD - 0.18 V (the VCASP replica), by bench sources whose currents are the measures.
* The pair cascodes keep the fold nodes off the pair's drains (da, db): g0 at fa and fb is the
* cascoded sink's and the cascoded pair's, and Cp no longer holds the pair's drain junctions.
* Figures (.ac; node-level only: the extracted netlist renumbers its devices):
*   gm1_us      (i into fa - i into fb) per volt of differential input (sp - sn), at 1 kHz: one
*               input device's gm, the gm1 of the budgets (the current into fa alone is gm1/2)
*   g0_fold_us  Re of the current into fa per volt at fa, input AC-grounded, 1 kHz (the larger of
*               fa and fb); g0_load_us the same at la and lb
*   cp_fold_ff  Im(Y)/w at fa at 100 MHz, above the OTA's loops (Design failures, 13); the pair
*               cascodes' source pole (gm over the pair's drain) lies near 200 MHz, so the
*               figure is within 3% of its largest over 1 MHz to 1 GHz (93.0 fF at 250 MHz
*               against 90.5; 74.7 fF below 10 MHz: extracted ota_in, typ, one .ac sweep)
*   vsd_pair_v, vsd_pc_v  the input pair's and its cascodes' Vsd (operating point, fa side)
*   i_tail_ua, i_sink_ua, i_load_ua  operating currents (from the bench sources' currents)
* Cost at typ (extracted ota_in): one operating point and seven one-point .ac runs, 1.8 s of
* ngspice.
.param vdd = 1.2
vdd vdd 0 dc {vdd}
* replicas (cells/bias.sp, cells/cmfb.sp), fed by bench currents
xm_rta  nrt vbp_tail vdd vdd sg13_lv_pmos w=2u l=2u
xm_rtb  vbp_tail vbp_tail nrt vdd sg13_lv_pmos w=2u l=0.5u
i_tl    vbp_tail 0 dc {iref}
i_sk    vdd vbn_sc dc {iref}
xr_c    vbn_sc vbn_sink 0 rppd w=1u l=173u
xm_m    vbn_sink vbn_sink 0 0 sg13_lv_nmos w=0.8u l=4u
xm_cdl  vctl vctl vdd vdd sg13_lv_pmos w=10u l=3u
i_ctl   vctl 0 dc {iref / 2}
xr_cmi  vdd scmi 0 rppd w=1u l=481u
xm_rcmi vcmi vcmi scmi scmi sg13_lv_pmos w=70u l=2u ng=7
i_cmi   vcmi 0 dc {iref}
xr_pc   vdd npc 0 rppd w=1u l=827u
xm_rpc  vbp_pc vbp_pc npc npc sg13_lv_pmos w=16.7u l=1u ng=2
i_pc    vbp_pc 0 dc {iref}
c_tl    vbp_tail vdd 1u
c_sk    vbn_sink 0 1u
c_sc    vbn_sc 0 1u
c_ctl   vctl vdd 1u
c_cmi   vcmi 0 1u
c_pc    vbp_pc vdd 1u
* the block under test: gates at vcmi through the differential test sources
v_dd    dvdd vdd dc 0
v_sp    sp vcmi dc 0 ac 0
v_sn    sn vcmi dc 0 ac 0
v_fa    fa 0 dc {0.38 * vdd} ac 0
v_fb    fb 0 dc {0.38 * vdd} ac 0
v_la    la 0 dc {vdd - 0.18} ac 0
v_lb    lb 0 dc {vdd - 0.18} ac 0
xdut    sp sn fa fb la lb vbp_tail vbp_pc vbn_sink vbn_sc vctl dvdd 0 ota_in
.control
op
* currents from the bench sources (ngspice: a source's current flows into its + node from the
* circuit): loads into la/lb, the block's supply through v_dd, the fold sources' share
let i_load_ua = 1e6 * (i(v_la) + i(v_lb)) / 2
let i_tail_ua = -1e6 * i(v_dd) - 2 * i_load_ua
let i_sink_ua = i_tail_ua / 2 - 1e6 * (i(v_fa) + i(v_fb)) / 2
print i_tail_ua i_sink_ua i_load_ua
let vsd_pair_v = v(xdut.tail) - v(xdut.da)
let vsd_pc_v = v(xdut.da) - v(fa)
print vsd_pair_v vsd_pc_v
* gm1: differential input, fold nodes shorted by their sources (plot ac1)
alter v_sp acmag = 0.5
alter v_sn acmag = 0.5
alter v_sn acphase = 180
ac lin 1 1k 1k
let gm1_us = 1e6 * abs(i(v_fb) - i(v_fa))
print gm1_us
* g0 at each switched node, input AC-grounded (plots ac2 to ac5)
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
* Cp of each fold node at 100 MHz (plots ac6, ac7)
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
* the worse of each pair
let g0_fold_us = (g0_fa_us ge g0_fb_us) * g0_fa_us + (g0_fa_us lt g0_fb_us) * g0_fb_us
let g0_load_us = (g0_la_us ge g0_lb_us) * g0_la_us + (g0_la_us lt g0_lb_us) * g0_lb_us
let cp_fold_ff = (cp_fa_ff ge cp_fb_ff) * cp_fa_ff + (cp_fa_ff lt cp_fb_ff) * cp_fb_ff
print g0_fa_us g0_fb_us g0_la_us g0_lb_us g0_fold_us g0_load_us
print cp_fa_ff cp_fb_ff cp_fold_ff
.endc
.end
