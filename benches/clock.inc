* clock.inc: phases c1 c2 q1 q2 and RS from the co-simulated clock generator

* RST_N low until t_rst
* A bench overrides t_rst by its own .param AFTER the .include: ngspice keeps the last
* definition (before it, 1u stays).
.param t_rst = 1u

* Digital supply: the ramp without the analog tone, apart from i(vdd)
vddd vddd vdd_clean dc 0

* CLK, 6.4 MHz
* d_osc with a constant control input and a flat frequency table
vclk_ctl clk_ctl 0 dc 0
aclk clk_ctl clk clk_osc
.model clk_osc d_osc(cntl_array=[0 1] freq_array=[6.4e6 6.4e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* RST_N: two analog breakpoints at t_rst, then none
vrst rst_ana 0 pwl(0 0 {t_rst} 0 {t_rst + 1n} {vdd})
arst [rst_ana] [rst_n] rst_adc
.model rst_adc adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=1e-10 fall_delay=1e-10)

* CLKGEN
* rtl/clkgen.sv built by Verilator (make: vlnggen -> build/clkgen.so)
* A bench that includes this file caps its step at 75 ns and includes phasecheck.inc after its
* run, because d_cosim can drop or repeat a clock edge when one step spans two.
* Ports in module declaration order, inputs and outputs apart (vlnggen's inputs.h, outputs.h)
* Verilator, not Icarus: d_cosim cannot abandon a time step, and its Icarus shim prints "Error:
* time reversal ... in Icarus Shim VPI!" each time ngspice rejects a step after Icarus ran to its
* end (84 lines in 0.2 ms of the gain bench at typ), which voids the run.
* Verilator's shim keeps no time of its own: same output to 7 digits, same 8405 points
* delay = 0.2 ns: sg13g2_dfrbp_1 CLK->Q at typ 1.2 V, light load (0.19 ns in the kit's Liberty)
* The warning "output scheduled with impossible delay" at ~1 ns is expected: d_cosim's time-0
* outputs reach ngspice at the first step, and the hold gate below covers them.
.model clkgen_vl d_cosim simulation="$ROOT/build/clkgen.so" delay=2e-10
aclkgen [clk rst_n] [c1_vl c2_vl q1_vl q2_vl rs_vl] clkgen_vl

* RESET HOLD GATE
* d_cosim holds its outputs at 0 through the operating point, which would start every transient
* with both choppers open and both quad pairs off.
* rtl/clkgen.sv's reset gate, repeated: held phase c1 = q1 = rs = 1, c2 = q2 = 0 at the operating point
* No effect after t = 0, the logic's outputs already carrying it
arst_b rst_n rst_b rst_inv
ac1_hold [c1_vl rst_b] c1_dig hold_or
aq1_hold [q1_vl rst_b] q1_dig hold_or
ars_hold [rs_vl rst_b] rs_dig hold_or
ac2_hold [c2_vl rst_n] c2_dig hold_and
aq2_hold [q2_vl rst_n] q2_dig hold_and
.model rst_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model hold_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model hold_and d_and(rise_delay=1e-12 fall_delay=1e-12)

* Logic to analog, 100 ps edges into the buffers only
adac [c1_dig c2_dig q1_dig q2_dig rs_dig] [c1_dac c2_dac q1_dac q2_dac rs_dac] phase_dac
.model phase_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15
+ t_rise=100p t_fall=100p)

* GUARD BREAKPOINTS
* A dac_bridge posts a breakpoint at its ramp's start only, so one step could hold the whole
* ramp and the buffer's, driver's and chopper's switching, and Newton failed down to a 6.25e-20 s
* step (Design failures, 9).
* Second bridge 10 ps later: its breakpoint cuts the first step of every edge to 10 ps
* Drives only 1 MOhm to ground, no circuit node
agd_c1 c1_dig c1_gd guard_dly
agd_c2 c2_dig c2_gd guard_dly
agd_q1 q1_dig q1_gd guard_dly
agd_q2 q2_dig q2_gd guard_dly
agd_rs rs_dig rs_gd guard_dly
.model guard_dly d_buffer(rise_delay=1e-11 fall_delay=1e-11 input_load=1e-15)
agdac [c1_gd c2_gd q1_gd q2_gd rs_gd] [c1_ga c2_ga q1_ga q2_ga rs_ga] phase_dac
rgd_c1 c1_ga 0 1meg
rgd_c2 c2_ga 0 1meg
rgd_q1 q1_ga 0 1meg
rgd_q2 q2_ga 0 1meg
rgd_rs rs_ga 0 1meg

* Kit buffers: a real cell's output resistance and edges
xbuf_c1 c1 c1_dac vddd 0 sg13g2_buf_1
xbuf_c2 c2 c2_dac vddd 0 sg13g2_buf_1
xbuf_q1 q1 q1_dac vddd 0 sg13g2_buf_1
xbuf_q2 q2 q2_dac vddd 0 sg13g2_buf_1
xbuf_rs rs rs_dac vddd 0 sg13g2_buf_1
