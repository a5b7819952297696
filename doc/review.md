# Review table

The project's answer to each finding of the plan's design review ("sprquad plan: design review",
R1 to R11), of the second review of the plan (R12, R13), of the review of the first circuit (R14
to R22; R12 there restates its cause), of the review of the drawn design (R23 to R31) and of the
review of the modes plan (M3): the test or run that shows it, and its result. "Whole sign-off
run" means `signoff run signoff/sprquad.toml` as .ci/run makes it, at the three corners of the
locked file, with the core's seven blocks extracted (README, Results, gives its figures and the
run); "core run" means `signoff run signoff/sprquad_core.toml` (the drawn blocks alone,
extracted); other runs are named where they are cited.

| id | finding | test or run that shows it | result |
|---|---|---|---|
| R1 | a one-clock quad overlap leaves the quads' mismatch unchopped | clkgen changes q1/q2 in the middle of the chopper dead time (rtl/clkgen.sv), which the logic bench checks at every clock (row below); drv_qn/drv_qp make the overlap at the gates (cross-coupled NOR pair, delayed feedback); the gain bench prints the gates' overlap and gap at every transition of its window (meas/gain.py); the core run's rows drv_qn_ov1/ov2, drv_qp_ov1/ov2 (1 to 3 ns) and nogap on the drawn drivers with their quads; offset row | overlap 1.35-1.61 ns (drv_qn) and 1.10-2.51 ns (drv_qp) over the three corners with the rails from the bias block, no gap at mid-swing (core run at ae463c9, extracted; R30); drv_qp at L = 1.6 um read 0.80 ns at fast_hot (Design failures, 20); the overlap term of the offset budget is 0.2 uV (Operating points) |
| R2 | quad driver polarity wrong for QUAD_N | drv_qn non-inverting onto VSS..VCASN (now a PMOS pull-up from VCASN), drv_qp inverting onto VCASP..VDD; row func_typ; planted fault tests/faults/drv_qn_inverting.patch (drv_qn built inverting, in its cell and its layout) must fail a row: func_typ until the extracted core's run cost moved it to cmfb_rail_settled (the short cmfb_rail bench) | func_typ met (README, Results); with the fault the gain bench read -27.2 dB (whole sign-off run of the extracted core), and the CMFB start's outputs rail at +-1.1 to 1.3 V differential and never settle (cmfb_rail bench, three corners, run on a patched copy); the whole sign-off run's faults check |
| R3 | the input time constant makes a gain error | Rfb (rppd, 106 kOhm) in series with each Cfb so Rfb Cfb = (1 k + Ron) Cin at typ; CH_IN Wn = 40u; gain row at every corner | gain row, README, Results; Rfb shorted cost 0.12 dB at typ in the first circuit (Design failures, 15). The model carries the term (model/sprquad.sv, 1-3: Cfb charges through Rfb + Ron_fb, Cin's plates through Ron_in, and the loop reads 4 f_chop (R_f Cfb - Ron_in Cin)); tests/test_model.py doubles Rfb and cancels it with Ron_in; with it the model meets the transistors within 0.001 dB at every corner (model bench, extracted core; without Ron_in it read 0.03 dB high at slow_cold: Design failures, 34) |
| R4 | Ron and the sinks missing from the noise budget | the noise bench prints each part (bridge, CH_IN, Rb, OTA split by device into thermal and flicker, stage 2, CMFB, bias, CH_FB, Rfb, and each quad node's indirect and direct terms) at every corner | typ (schematic, make corners): bridge 5.8, CH_IN 1.5, Rb 3.7, OTA 18.3, stage 2 2.4 nV/rtHz at f_chop; estimate 20.9 / 18.1 / 27.2 nV/rtHz at typ / slow_cold / fast_hot (Operating points; extracted figures in README, Results); the OTA was 25.8 in the first circuit |
| R5 | the Rb window can't hold over rhigh's corners | Rb = 15 MOhm rhigh (cnet); noise row at fast_hot; startup row with the summing nodes printed | startup row and its summing-node figures, README, Results |
| R6 | CM loop phase margin lost to the Miller zero | Rz (rppd, 15 kOhm, ~1.3/gm2 of the PMOS stage 2) in series with each Cc; pm_cm row at every corner | pm_cm, README, Results (schematic before the core was drawn: 81 deg at typ, 72.7 at fast_hot) |
| R7 | quads leave saturation at fast_hot | PMOS stage 2 (O1 = VDD - Vsg2 follows the supply), VCASN from a quad_n replica on a supply divider (fold node 0.34 VDD + 40 mV), VCASP from a quad_p replica 0.2 V under VDD; oppoint.inc stops a bench whose quads have less than 0.15 V; operating-point table at the corners and crossings | quad_n >= 0.166 V and quad_p >= 0.170 V at typ, slow_cold, fast_hot, ff / 85 C / 1.08 V and ss with fast passives; quad_p 0.129 V at ff / 85 C / 1.32 V with slow passives (open: Design failures, 27; signoff/pending) (Operating points, schematic) |
| R8 | held phase not guaranteed at the operating point | clkgen forces c1 = q1 = 1, c2 = q2 = 0 while RST_N is low, asynchronously; the fixture repeats that gate in the event domain; loop_dm, loop_cm and noise tie the phase (benches/hold.inc), print the held levels and stop unless 1, 0, 1, 0 (benches/oppoint.inc) | held levels 1, 0, 1, 0 in every .op bench run; the logic's reset test: reset_failures = 0 (row below) |
| (R1, R8) clkgen_bench | the clock generator's phases and reset, checked only by reading the RTL | tb/clkgen_tb.sv, at every clock over 18,788 clocks with 65 releases of the reset (one reset asserted at each count of the period): period 64, c1 and c2 never high together, 2 clocks of dead time at each swap, q1/q2 complementary with their edge strictly inside the dead time, equal halves, the header's table, and the reset's levels 1 ps after its edge; tb/clkgen_reset_tb.sv, reset from time zero with the registers unknown (Icarus) or random (Verilator, all-0, all-1 and 8 seeds), every output at every change and clock edge; make clkgen-bench, rows logic_bench and logic_reset; planted fault tests/faults/clkgen_q_edge.patch (q decoded one clock late, row logic_bench) | failures = 0, reset_failures = 0 (signoff sim, clkgen_bench, typ); with the planted fault failures = 3316 (q-edge and table checks only) and reset_failures = 220 (make clkgen-bench on a patched copy); slips planted by hand in copies (c2 rising a clock early, q2's decode a clock long, a period of 66, a reset count of 0, c1's or q2's reset gate left out, q1's gate inverted, q1's flop reset to 0, DEAD = 3) were each caught (Icarus runs, not kept as faults or tests) |
| R9 | held-phase operating point rails | DC-only bench path (benches/dcpath.inc) for every operating point; the .ac/.noise benches print it and stop if a quad has less than 0.15 V | the operating points at every corner and crossing in Operating points; the transients release the path in the first microsecond (R below: psrr_with_ripple) |
| R10 | CI run cost not computed | CLK in the event domain, the logic in d_cosim; transients with a 75 ns step cap and xtrtol = 7 (R22); .ci/run prints its wall time | see R17 |
| R11 | psrr_chop read at the wrong frequency | psrr_chop reads the 1 kHz alias of the 101 kHz tone over whole periods of 1 kHz and f_chop (meas/psrr.py); a case with the tone at f_chop + 1.5 kHz read at 1.5 kHz | the script's test case passes; the bench case, run once (psrr_chop deck at typ, mismatch sample 1, schematic, 2.1 ms, read at 1.5 kHz over 2 ms): 70.99 dB, against 73.82 dB for the same sample at 101 kHz |
| R12 | the quads' Vos on the fold nodes' conductance (g0 Vos / 2 gm1) is the largest offset term; the plan put the fold nodes at ~0.20 V under an NMOS stage 2 | cascoded sinks (eight 0.8 um fingers, the master's width), fold nodes >= 0.40 V, PMOS stage 2, pair cascodes, quads at 32 um2; g0 of each switched node measured (noise bench, node-level, so it reads the extracted ota_in too; core run row ota_g0_fold/_load <= 1 uS); offset row with 30 samples at every corner | g0 0.19-0.33 uS at the fold nodes and 0.43-0.76 uS at the load nodes (schematic) and 0.19-0.33 / 0.57-0.71 uS (ota_in extracted, core run); the quads' terms 1.8-4.2 uV (3 sigma, RSS of 8) over the corners (Operating points); offset row, README, Results. On the way: a decaying square wave that read as offset (Design failures, 25) and the fold-node steps reaching the input pair's drain (Design failures, 26) |
| R13 | clock coupling into the summing nodes becomes offset, and no row measured offset on the layout | the offset row runs on the extracted core (layout keys in signoff/sprquad.toml), so its systematic part is in its |mean|; the core run's row chop_coupling prints the largest difference between a phase line's couplings to CH_IN's two Cin-side terminals, <= 0.1 fF | 7e-5 fF at every corner (core run, extracted): 0.004 uV through 1.2 V dC / 20 pF; offset row on the extracted core: \|mean\| + 3 sigma 3.43 / 2.61 / 6.14 uV at typ / slow_cold / fast_hot, means -0.16 / -0.13 / -0.28 uV (30 samples each; README, Results) |
| R14 | the noise estimate lacks the quads' direct term | noise.py adds g0 Vn(f) / (2 gm1) at each switched node at each in-band frequency, printed as its own part beside the indirect terms, and prints the OTA's part split by device into thermal and flicker; the row is judged on the sum | quads' part 6.7 / 5.1 / 13.7 nV/rtHz at typ / slow_cold / fast_hot (max over 1 Hz to 10 kHz; the load nodes' direct term dominates at fast_hot), estimate 20.9 / 18.1 / 27.2 (schematic, make corners); extracted in README, Results |
| R15 | the start-up band is 0.6 V at every corner, not VDD/2 | meas/startup.py reads the target from the run (v(xdut.vcmo)) and prints the common-mode error at the end | startup row and cm_err_end_mv, README, Results; slow_cold, schematic: settled in 13.9 us, 4.9 mV above VDD/2 at 0.8 ms |
| R16 | quad overlap judged at the gates' mid-swing | the drivers' make-before-break rows on the drawn blocks (core run); the gain bench prints the fold nodes' deepest dip (node-level, extracted); the drawn quads' make-before-break judged from the nodes that they switch (R29) | core run at ae463c9: drv_qn/qp overlap 1.10-2.51 ns with no gap at mid-swing at any corner; the whole circuit's fold-node dip in README, Results. A drain-current script read 1.22-2.05 ns of gap on the extraction, where it could read only terminal currents that carry the gates' coupling; it is replaced by the node measure of R29 (Design failures, 36) |
| R17 | CI cost over what a 2-core machine finishes in 120 minutes | xtrtol = 7, 75 ns step cap (R22), a start-up run of 0.8 ms (0.1 ms since bench startup_sig took the summing nodes); .ci/run prints its wall time | the clean-clone .ci/run's wall time: 1502 s on 8 cores with the extracted core, then 1447 s with the model, the logic bench and the flow; at 3414a15, with the start-up bench with a signal and the linearity row added (about 10,500 core-seconds of runs in all, so a 2-core machine needs about 90 minutes), 1444 s: the project's rows with the longest runs come first among them, so those runs overlap the locked rows' last runs (signoff's spec check took 1424 s with them last, in a make test run of the same design, and 1344 s with them first); 1420 s at d2ace1e and 1506 s at 1943cd1 with the same runs, so the 25 minutes are missed by a few seconds in one of three runs (signoff/pending, ci_time) |
| R18 | the operating-point check allowed 0.1 V of quad Vds | benches/oppoint.inc checks 0.15 V | done: a run under 0.15 V voids itself (ff_rwcs crossing, Design failures, 27) |
| R19 | the start-up bench's IREF is ideal from VDD = 0 | the fixture's IREF source is switched off in the startup bench, and a bench reference gives iref x (1 + tanh((v(vdd) - 0.75 V) / 80 mV)) / 2 | startup row, README, Results |
| R20 | stale comments | bias.sp's vcmi range, the cmfb and VCMO rhigh values with the width correction, drv_qn's VCASN, the vbn_cm decap, the held-phase .ac loss (2%): corrected; the cells' comments rewritten with the redesign | reading |
| R21 | transient runs stop at phase edges | a guard breakpoint 10 ps after each phase's ramp start (benches/clock.inc), reproduced on the project's own 9 stopped runs first (Design failures, 9) | all 9 stopped runs then finished; every transient run of the whole sign-off run finishes (README, Results) |
| R22 | ngspice 45 tightens trtol to 1 in decks with XSPICE devices | `.option xtrtol=7` (signoff/sprquad.toml) and a 75 ns step cap; the same offset run compared | 33.6 s against 69.8 s, offset 1.317 against 1.320 uV (offset bench, typ, one sample, schematic) |
| R23 | the quads' noise terms were referred to the OTA's input, not the amplifier's | meas/noise.py refers each quad current to the input through the circuit: the output per ampere of differential current injected at o1p/o1n over the output per volt of the input source, one held-phase .ac at f_chop each (noise bench), times 1 / (1 - 2 t_dead f_chop) for the dead time; both factors printed (quad_factor_ref, quad_factor_dead); a test doubles Cp_sum in an ngspice loop and reads the expected ratio; the offset terms in Operating points take the same factors. The margin won back in the design: tail 32 uA (gm1 up a quarter), sinks 19 uA, quad_p 32u/2u, VCASP from a PMOS diode, drv_qp's pull-down 15u (Design failures, 39-42); rows noise_margin (<= 27 nV/rtHz, every corner) and noise_lv (fast_hot at 1.08 V) of the project's own | before the redesign, referred properly: 21.6 / 29.6 / 31.5 nV/rtHz at typ / fast_hot / ff 85 C 1.08 V (quad_factor_ref 1.21-1.23, dead 1.067; extracted core). After: see README, Results (whole sign-off run); crossings 18.2 (ss_rbcs) and 21.4 (ff_rwcs) nV/rtHz (noise bench, corners/sprquad_x.toml, extracted core) |
| R24 | rshunt = 1e10 bled each summing node through ~97 MOhm | rshunt removed from every configuration (gmin 1e-10 stays); model_cnet reads Rb from the current that reaches VCMI alone and prints the summing node's whole conductance beside it (rb_sum); the gain bench prints the summing nodes' mean against VCMI and their difference over the last 0.5 ms (row sum_cm of the project's own, +-5 mV, every corner) | Rb 15.0 MOhm at typ (model bench, typ); summing nodes 1.64 mV above VCMI, gain 40.075 dB (gain bench, typ, extracted core; 40.071 dB with rshunt, which held them 78 mV below); Design failures 33 corrected |
| R27 | the offset record is one summing-node time constant long | the offset bench's 0.35 ms read against a 1.4 ms record of the same samples, fast_hot, samples 1-5 (a copy of the deck, outside CI); row offset_settle of the project's own bounds each sample's settling figure at 0.25 uV (the part still to settle is about four times that figure) | 0.35 ms / 1.4 ms: 1.717 / 1.717, -2.514 / -2.524, -1.134 / -1.134, 0.114 / 0.140, -2.849 / -2.853 uV (extracted core, no rshunt): four samples within 0.4%; sample 4 is 0.026 uV apart, 22% of its own small value and 0.4% of the corner's 3 sigma (6.6 uV); settle_uv 0.0002-0.019 uV. The record stays 0.35 ms |
| R31 | the gain was read against the pins, not the bridge | the gain bench prints gain_bridge_db against the 3 mV source in series with the bridge beside gain_db against the pins | 40.005 dB against the source, 40.075 dB against the pins (gain bench, typ, extracted core); the rows gain and func_typ judge the pins' figure; README and datasheet name both |
| R13, R26 (assembly) | clock coupling into the summing nodes and across Cfb is in no simulated netlist until cnet and the assembly are drawn | open until cnet and the assembly are drawn and extracted with coupling (signoff/pending: coupling_assembly). Sensitivity measured: the offset bench with a capacitor planted between ph1 and sp (a copy, outside CI, typ, no mismatch, extracted core) | offset -0.026 uV without, 3.03 uV with 0.1 fF, 30.5 uV with 1 fF (ripple 0.06, 0.16, 1.46 mV): 30 uV a fF, as the plan's 1.2 V dC / 20 pF gives |
| R29 | the quads' no-gap rows hold the gates at half the swing, where a device is far from on | core_quad_gap feeds each switched node with its 3 uA alone and meas/quadgap.py prints its worst excursion at a swap in a gap's direction (rows quad_n_gap, quad_p_gap: the coupling with ample overlap plus 0.1 ns of gap, 87 and 93 mV); corners/quad_skew.toml skews one driver of each kind to show that a gap reads over the limit; tests with a known gap in tests/test_meas.py | fold nodes 65.0 / 68.1 / 57.7 mV, load nodes 84.2 / 57.5 / 153.4 mV at typ / slow_cold / fast_hot (extracted): quad_p_gap is missed at fast_hot, where drv_qp brings the incoming gate to VCASP too late (Design failures, 37; signoff/pending). Every skewed case with a gap at mid-swing reads 206 mV or more (Design failures, 36) |
| R30 | the drivers' bench fed VCASN and VCASP from ideal sources | core_drv_q takes its rails from the bias block (cells/bias.sp, IREF 2 uA as in the fixture) at the chip's 10 us period, and prints the rails' ripple over a period | core_drv_q at typ / slow_cold / fast_hot (drivers and quads extracted, the bias block as its schematic): drv_qn overlap 1.42 and 1.39 / 1.61 and 1.58 / 1.36 and 1.35 ns, drv_qp 1.68 and 1.69 / 2.46 and 2.51 / 1.10 and 1.10 ns; qn_on_min 0.978 / 0.972 / 0.981, qp_on_min 0.882 / 0.958 / 0.742; ripple over a period, VCASN 9.3 / 8.7 / 10.1 mV and VCASP 22.8 / 22.2 / 23.1 mV peak to peak. The real VCASP costs drv_qp 0.11 ns of overlap at fast_hot (1.21 ns with ideal rails) |
| (step 1 review) psrr_with_ripple | the psrr benches kept the DC-only path, which cancelled the offset ripple | the path is released in the first microsecond (benches/dcpath.inc); the psrr reading averages two windows half a chopping period apart (meas/psrr.py, with tests) | psrr_lf 96-118 dB, psrr_chop 68-80 dB at typ (5 samples, schematic); every corner in README, Results |
| (step 1 review) cmfb_rail_starts | the CMFB start with both outputs at a rail was not run | bench cmfb_rail (outputs held at VSS or VDD by .ic and released), row cmfb_rail_start of the project's own | 10.0-10.1 us at every corner and crossing (make corners, schematic); README, Results |
| R25 | the datasheet's output range came from no run, and the model's THD record can't fail | the gain bench prints H2, H3, THD (harmonics 2 to 5) and each output's extremes; `make linearity` runs it at 3, 5, 7.5 and 10 mV peak at the three corners without mismatch (doc/linearity.md); row full_scale_thd of the project's own holds THD <= -60 dB at 7.5 mV; the model's THD record removed (tools/model_records.py, doc/model_records.md) | THD at 10 mV: -54.8 / -43.9 / -60.0 dB (typ / slow_cold / fast_hot; slow_cold's outputs reach 0.046 V); at 7.5 mV -76.5 / -71.2 / -77.0 dB: full scale 7.5 mV peak (README, Results) |
| R28 | the start-up row shows the outputs' common mode, not an amplifier that amplifies | bench startup_sig: from VDD = 0 with 3 mV peak at 1 kHz and two mismatch samples a corner; rows startup_gain (gain within 0.1 dB of the record's last 1 kHz period) and startup_sum (both summing nodes within 5 mV of VCMI) | missed: no gain settling inside the 1.2 ms record at any corner, the summing nodes 12.6-12.8 / 31.2-31.8 mV below VCMI at its end at typ / slow_cold and settled at 884-888 us at fast_hot (README, Results); the fast start is the planned fix |
| M3 | the plan's full scale was five times what the outputs can swing | the linearity sweep above, the outputs' extremes printed | 40 dB range: 7.5 mV peak, the outputs 0.17 V from either rail at slow_cold; the 26 dB range isn't built |
