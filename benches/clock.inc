* clock.inc: the phases c1 c2 q1 q2 for transient benches (sprquad architecture, "Clocking").
* CLK (6.4 MHz) and RST_N in the event domain -> clkgen (rtl/clkgen.sv, Verilator through d_cosim)
* -> reset hold gate (operating point) -> dac_bridge (100 ps edges) -> sg13g2_buf_1 on vddd
* -> analog nodes c1 c2 q1 q2.
* Needs from the bench: .param vdd (the corner's supply); kit cells (sg13g2_buf_1) from the
* sign-off tool; build/clkgen.so (make). Needs vdd_clean from fixture.inc. Defines: .param t_rst, the source vddd.
* A bench that includes this file limits its time step to 75 ns and includes phasecheck.inc in
* its .control (d_cosim can drop or repeat a clock edge when one step spans two; see there).
* Next stage on c1 c2: drv_ch; on q1 q2: drv_qn and drv_qp (cells/sprquad.sp). No load here.
* Cost (design review R10): CLK never touches the analog matrix; the phase edges make the analog
* steps. With the 75 ns step limit and xtrtol = 7 (signoff/sprquad.toml; design review R22) the
* whole amplifier takes ~365 points a chopping period (offset bench, typ, one mismatch sample:
* 12,758 points and 33.6 s in 350 us, against 26,057 points and 69.8 s with the 50 ns limit and
* ngspice's trtol of 1, offset 1.317 against 1.320 uV).

* RST_N low from t = 0 until t_rst, then high. A bench overrides it with its own .param t_rst
* AFTER the .include line: ngspice keeps the last definition (checked: before it, 1u stays).
.param t_rst = 1u

* Digital supply of the phase buffers: the ramp without the analog tone (fixture.inc), measured
* apart from the analog supply current i(vdd).
vddd vddd vdd_clean dc 0

* CLK: d_osc with a constant control input; flat frequency table, so 6.4 MHz whatever the input.
vclk_ctl clk_ctl 0 dc 0
aclk clk_ctl clk clk_osc
.model clk_osc d_osc(cntl_array=[0 1] freq_array=[6.4e6 6.4e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* RST_N: PWL into an adc_bridge (two analog breakpoints at t_rst, then nothing).
vrst rst_ana 0 pwl(0 0 {t_rst} 0 {t_rst + 1n} {vdd})
arst [rst_ana] [rst_n] rst_adc
.model rst_adc adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=1e-10 fall_delay=1e-10)

* clkgen through d_cosim, built by Verilator (make: ngspice's vlnggen -> build/clkgen.so).
* Ports map by their order in the module declaration, inputs and outputs counted apart: input
* vector [clk rst_n], output vector [c1 c2 q1 q2], as declared in rtl/clkgen.sv (vlnggen's
* inputs.h and outputs.h list them so).
* Why Verilator and not Icarus here: d_cosim cannot abandon a time step, and its Icarus shim
* prints "Error: time reversal ... in Icarus Shim VPI!" each time ngspice rejects an analog step
* after Icarus has run to its end (84 such lines in 0.2 ms of the gain bench at typ); the sign-off
* tool rightly voids a run whose log holds an error line. Verilator's shim (no timing) only
* evaluates on an input change and keeps no time of its own, so it has nothing to reverse; the
* same 0.2 ms run gave the same output to 7 digits and the same 8405 time points either way.
* Icarus still runs the clock generator's own reset test.
* delay = 0.2 ns: sg13g2_dfrbp_1 CLK->Q at typ 1.2 V, light load (0.19 ns in the kit's Liberty).
* d_cosim's time-0 outputs reach ngspice at the first time step, with its warning "output
* scheduled with impossible delay" at ~1 ns: expected, and covered by the hold gate below.
.model clkgen_vl d_cosim simulation="$ROOT/build/clkgen.so" delay=2e-10
aclkgen [clk rst_n] [c1_vl c2_vl q1_vl q2_vl] clkgen_vl

* d_cosim keeps its outputs at 0 through the operating point (it runs the logic from the first
* time step on), which would start every transient with all four phases low: choppers open
* and both quad pairs off. The same reset gate as in rtl/clkgen.sv, repeated here in the event
* domain, gives the operating point the held phase c1 = q1 = 1, c2 = q2 = 0 (design review R8).
* Once the logic runs its outputs already carry this gate, so it changes nothing after t = 0.
arst_b rst_n rst_b rst_inv
ac1_hold [c1_vl rst_b] c1_dig hold_or
aq1_hold [q1_vl rst_b] q1_dig hold_or
ac2_hold [c2_vl rst_n] c2_dig hold_and
aq2_hold [q2_vl rst_n] q2_dig hold_and
.model rst_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model hold_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model hold_and d_and(rise_delay=1e-12 fall_delay=1e-12)

* Logic to analog: each bridge drives only its buffer's input.
adac [c1_dig c2_dig q1_dig q2_dig] [c1_dac c2_dac q1_dac q2_dac] phase_dac
.model phase_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15
+ t_rise=100p t_fall=100p)

* Guard breakpoints (design review R21; Design failures, 9). A dac_bridge posts an analog
* breakpoint at its ramp's start only, so the step after a phase edge could hold the whole 100 ps
* ramp and the buffer's, driver's and chopper's switching at once, and Newton failed there down
* to a 6.25e-20 s step. Each phase also goes through a 10 ps delay into a second bridge: its ramp
* starts 10 ps after the first one's, and the breakpoint that it posts while ngspice handles that
* step's events cuts the first step of every edge to 10 ps, from which the steps grow through the
* ramp. Bench elements only: the second bridge drives nothing but 1 MOhm to ground each, and
* touches no node of the circuit.
agd_c1 c1_dig c1_gd guard_dly
agd_c2 c2_dig c2_gd guard_dly
agd_q1 q1_dig q1_gd guard_dly
agd_q2 q2_dig q2_gd guard_dly
.model guard_dly d_buffer(rise_delay=1e-11 fall_delay=1e-11 input_load=1e-15)
agdac [c1_gd c2_gd q1_gd q2_gd] [c1_ga c2_ga q1_ga q2_ga] phase_dac
rgd_c1 c1_ga 0 1meg
rgd_c2 c2_ga 0 1meg
rgd_q1 q1_ga 0 1meg
rgd_q2 q2_ga 0 1meg

* Kit buffers: the phases reach the drivers with a real cell's output resistance and edges.
xbuf_c1 c1 c1_dac vddd 0 sg13g2_buf_1
xbuf_c2 c2 c2_dac vddd 0 sg13g2_buf_1
xbuf_q1 q1 q1_dac vddd 0 sg13g2_buf_1
xbuf_q2 q2 q2_dac vddd 0 sg13g2_buf_1
