* core_quad: capacitance on a source node of each quad, alone, with its wiring
* Operating point of loop_dm at each corner (extracted core), from the corner's parameters
.param vdd = 1.2 v_fa = 0.458 v_o1 = 0.766 v_la = 1.032 v_casn = 0.719 v_casp = 0.621
vdd vdd 0 dc {vdd}
* Each source node carries one device on (g1) and one off (g2); 1 V AC on fa and la first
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
* Cp = Im(Y) / w in fF at 100 MHz, far above the amplifier's loops (Design failures, 13)
ac lin 1 100meg 100meg
let cp_fa_ff = 1e15 * imag(-i(vfa)) / (2 * pi * 100e6)
let cp_la_ff = 1e15 * imag(-i(vla)) / (2 * pi * 100e6)
print cp_fa_ff cp_la_ff
* fb and lb, the same way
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
