* core_quad: the capacitance on a source node of each quad, alone (rows quad_n_cp and quad_p_cp
* of the core configuration). Sprquad architecture, Budgets (offset): the indirect term
* 2 f_chop Cp Vos / gm1 bounds the whole capacitance on a switched node to 350 fF (extracted);
* this is the quad's own part of it, with its wiring.
* Biased as in the amplifier at each corner (the corner's parameters: the loop_dm bench's
* operating point, extracted core): quad_n with fa and fb at the fold nodes' level, o1p and o1n at the
* first-stage outputs', g1 at VCASN (its two devices on) and g2 at 0 (off); quad_p with la and lb
* at the load nodes' level, o1p and o1n as before, g1 at VCASP (on) and g2 at VDD (off). So each
* source node carries one device on and one off. Every terminal is held by a source; a 1 V AC
* source on fa (la) gives Cp = Im(Y) / w at 100 MHz, far above the amplifier's loops (Design
* failures, 13). fb and lb are read the same way (their sources are AC grounds there).
* Figures in fF: cp_fa_ff, cp_fb_ff (quad_n), cp_la_ff, cp_lb_ff (quad_p).
* Cost: two AC points, 0.2 s at typ (extracted quads, core sign-off run).
.param vdd = 1.2 v_fa = 0.458 v_o1 = 0.766 v_la = 1.032 v_casn = 0.719 v_casp = 0.621
vdd vdd 0 dc {vdd}
* quad_n
vfa fa 0 dc {v_fa} ac 1
vfb fb 0 dc {v_fa} ac 0
vo1p_n o1p_n 0 dc {v_o1}
vo1n_n o1n_n 0 dc {v_o1}
vg1_n g1_n 0 dc {v_casn}
vg2_n g2_n 0 dc 0
xqn fa fb o1p_n o1n_n g1_n g2_n 0 quad_n
* quad_p
vla la 0 dc {v_la} ac 1
vlb lb 0 dc {v_la} ac 0
vo1p_p o1p_p 0 dc {v_o1}
vo1n_p o1n_p 0 dc {v_o1}
vg1_p g1_p 0 dc {v_casp}
vg2_p g2_p vdd dc 0
xqp la lb o1p_p o1n_p g1_p g2_p vdd quad_p
.control
ac lin 1 100meg 100meg
let cp_fa_ff = 1e15 * imag(-i(vfa)) / (2 * pi * 100e6)
let cp_la_ff = 1e15 * imag(-i(vla)) / (2 * pi * 100e6)
print cp_fa_ff cp_la_ff
alter vfa acmag = 0
alter vfb acmag = 1
alter vla acmag = 0
alter vlb acmag = 1
ac lin 1 100meg 100meg
let cp_fb_ff = 1e15 * imag(-i(vfb)) / (2 * pi * 100e6)
let cp_lb_ff = 1e15 * imag(-i(vlb)) / (2 * pi * 100e6)
print cp_fb_ff cp_lb_ff
.endc
.end
