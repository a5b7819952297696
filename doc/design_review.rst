Design review
=============

We list here every finding of "sprquad plan: design review" with its failing case, its severity,
the fix that the project built and the test or run that shows it, with its result. R1 to R13 come
from the reviews of the plan, R14 to R22 from "Review of the first circuit", R23 to R31 from
"Review of the drawn design", M1 and M3 from "Review of the modes plan" and R32 to R36
from "Review of the noise redesign and the step-4 benches". A "whole sign-off run" is
``signoff run signoff/sprquad.toml`` as .ci/run makes it, at the three corners with the core
extracted, and a "core run" is ``signoff run signoff/sprquad_core.toml``, the drawn blocks alone,
extracted.

Severity: high = a locked row missed or the chip would misbehave, medium = a figure's margin or a
bench's ability to decide at stake, low = cost, documentation or comments.

.. list-table::
   :header-rows: 1
   :widths: 5 15 22 7 25 26

   * - id
     - finding
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run, with its result
   * - R1
     - A one-clock quad overlap leaves the quads' mismatch unchopped
     - Counts 0/32 overlap 156 ns, 3.1% of the period. The fold-node current splits by the pair's
       Vth mismatch with the same sign at both transitions: ~50-100 uV 3 sigma against 25 uV.
     - high
     - clkgen changes q1/q2 in the middle of the chopper dead time (rtl/clkgen.sv). drv_qn and
       drv_qp make a 1 to 3 ns make-before-break overlap at the gates (cross-coupled NOR pair,
       delayed feedback). The overlap term is in the offset budget.
     - Logic bench at every clock (clkgen_bench, see R8): failures = 0. Core run rows
       drv_qn_ov1/ov2, drv_qp_ov1/ov2 and nogap, rails from the bias block: drv_qn 1.35-1.61 ns,
       drv_qp 1.88-2.44 ns, no gap at mid-swing (core run at d2ace1e, extracted). The gain bench
       prints the gates' overlap and gap at every transition. Overlap term 0.16 uV at typ
       (Operating points, hand calculation).
   * - R2
     - Quad driver polarity wrong for QUAD_N
     - One inverter per driver gives QUAD_N's gates VSS while its phase is high, so the overlap
       becomes a 156 ns gap. The fold nodes fall at ~14 V/us and the feedback sign may turn
       positive.
     - high
     - "Phase high = branch conducts" for both quads. drv_qn is non-inverting onto VSS..VCASN (a
       PMOS pull-up from VCASN), drv_qp inverting onto VCASP..VDD.
     - func_typ: 40.08 dB (whole sign-off run at d2ace1e). Planted fault
       tests/faults/drv_qn_inverting.patch (cell and layout), caught by cmfb_rail_settled: the
       outputs rail at +-1.1 to 1.3 V differential and never settle (cmfb_rail bench, three
       corners, patched copy). The gain bench read -27.2 dB with it (whole sign-off run, extracted
       core). The CMFB start from either rail (row cmfb_rail_start, project's own): 10.0-10.1 us
       at every corner and crossing (make corners, schematic).
   * - R3
     - The input time constant makes a gain error
     - The input charge arrives through (1 k + Ron) Cin in ~30-130 ns, the feedback charge in
       ~1 ns. The loop reads 4 f_chop (tau_in - tau_fb): -0.1 dB at typ, -0.47 dB at slow_cold with
       Ron 5 k.
     - high
     - Rfb (rppd, 106 kOhm) in series with each Cfb so that Rfb Cfb = (1 k + Ron) Cin at typ.
       CH_IN Wn = 40u. The model carries the term, 4 f_chop (R_f Cfb - Ron_in Cin)
       (model/sprquad.sv).
     - gain: 40.08 / 40.07 / 40.06 dB (whole sign-off run at d2ace1e). Rfb shorted cost 0.12 dB at
       typ in the first circuit (Design failures, 15). tests/test_model.py doubles Rfb and cancels
       it with Ron_in. model_gain: 0.003 / 0.0002 / 0.004 dB (whole sign-off run at d2ace1e); 0.03
       dB high at slow_cold without Ron_in (Design failures, 34).
   * - R4
     - Ron and the sinks missing from the noise budget
     - CH_IN's 2 Ron in series with the bridge (12.9 nV at Ron = 5 k) and the sinks at gm/Id ~12
       under 0.2 V fold nodes: 20-24 nV at the hot corners, not 17.5.
     - medium
     - Ron <= 1 k. The noise bench prints each part at every corner: bridge, CH_IN, Rb, the OTA by
       device into thermal and flicker, stage 2, CMFB, bias, CH_FB, Rfb and each quad node's
       indirect and direct terms.
     - typ, after the headroom redesign (schematic, make corners): bridge 5.8, CH_IN 1.5, Rb 3.7,
       OTA 18.3, stage 2 2.4 nV/rtHz at f_chop; the OTA was 25.8 in the first circuit. noise:
       19.2 / 16.9 / 23.6 nV/rtHz (whole sign-off run at d2ace1e).
   * - R5
     - The Rb window can't hold over rhigh's corners
     - rhigh 1020/1360/1700 ohm/sq and -2300 ppm/K: Rb spans 0.65x (fast_hot) to 1.39x
       (slow_cold). 10 MOhm gives 6.9 nV at fast_hot and tau 0.32 ms at slow_cold.
     - medium
     - Rb = 15 MOhm rhigh (cnet). The startup bench prints the summing nodes at its end.
     - noise at fast_hot: 23.6 nV/rtHz. startup: 10.0 / 11.5 / 15.5 us (whole sign-off run at
       d2ace1e). Rb 15.0 MOhm at typ (model bench, see R24).
   * - R6
     - CM loop phase margin lost to the Miller zero
     - The CM loop shares Cc with a feedback factor of ~1 and crosses at ~0.5-1.8 MHz, beside the
       right-half-plane zero gm2/(2 pi Cc) at ~1-2 MHz: pm_cm ~17-40 deg.
     - high
     - Rz (rppd, 15 kOhm, about 1.2/gm2 of the PMOS stage 2 at typ) in series with each Cc.
     - pm_cm: 82.9 / 91.3 / 74.6 deg with Cc 27 pF (whole sign-off run at c9d5b91); 80.7 / 89.0 /
       72.4 deg with 20 pF (d2ace1e).
   * - R7
     - The quads leave saturation at fast_hot
     - O1, the stage-2 Vgs, falls ~0.2 V from slow_cold to fast_hot (and at ff / 85 C / 1.08 V)
       toward the 0.2 V fold node: quad Vds < 0.12 V, A0 toward 70 dB, gain -0.27 dB.
     - high
     - PMOS stage 2 (O1 = VDD - Vsg2 follows the supply). VCASN from a quad_n replica on a supply
       divider (fold node 0.34 VDD + 40 mV), VCASP from a PMOS diode (Design failures, 40).
       benches/oppoint.inc stops a bench whose quads have less than 0.15 V.
     - Operating-point table at the corners and crossings (loop_dm, extracted core; Operating
       points): every quad keeps >= 0.15 V, quad_p 0.164 V at ff_rwcs (ff / 85 C / 1.32 V, slow
       passives) at the least. VCASP from a resistor had left quad_p 0.129 V there (schematic;
       Design failures, 27).
   * - R8
     - The held phase is not guaranteed at the operating point
     - .ac and .noise have only the operating point. A two-state logic model held in reset from
       t = 0 sees no reset edge, so the phases can sit at 0: choppers open, every quad device off,
       a dead loop.
     - medium
     - clkgen forces c1 = q1 = 1, c2 = q2 = 0 asynchronously while RST_N is low, and the fixture
       repeats that gate in the event domain. loop_dm, loop_cm and noise tie the phase
       (benches/hold.inc), print the held levels and stop unless 1, 0, 1, 0 (benches/oppoint.inc).
     - Held levels 1, 0, 1, 0 in every .op bench run. clkgen_bench (rows logic_bench and
       logic_reset): tb/clkgen_tb.sv over 18,788 clocks with 65 reset releases, and
       tb/clkgen_reset_tb.sv from time zero with the registers unknown (Icarus) or random
       (Verilator, all-0, all-1 and 8 seeds): failures = 0, reset_failures = 0 (signoff sim, typ).
       Planted fault tests/faults/clkgen_q_edge.patch: failures = 3316, reset_failures = 220 (make
       clkgen-bench, patched copy).
   * - R9
     - The held-phase operating point rails
     - With the choppers held, Cfb blocks DC. Any asymmetry times ~100 dB puts the outputs at a
       rail in the .op, and the .ac measures a dead amplifier.
     - medium
     - DC-only bench path for every operating point (benches/dcpath.inc). The .ac and .noise
       benches print the operating point and stop if a quad has less than 0.15 V. The transients
       release the path in the first microsecond, because a kept path cancelled the offset ripple
       in the psrr benches. The psrr read averages the output twice over a chopping period, then
       fits the 1 kHz tone with an offset and a slope over the last 0.4 ms (meas/psrr.py, with
       tests).
     - Operating points at every corner and crossing (loop_dm, extracted core; Operating points).
       With the path released: psrr_lf 96-118 dB, psrr_chop 68-80 dB at typ (5 samples,
       schematic); psrr_lf 111.1-135.8 / 112.4-143.3 / 103.5-127.0 dB, psrr_chop 79.8-83.4 /
       80.9-86.3 / 74.7-79.2 dB (whole sign-off run at d2ace1e).
   * - R10
     - CI run cost not computed
     - A 6.4 MHz analog clock forces ~25 steps/us: 150 k points a 3 ms run, 128 transient runs,
       26-80 min on 8 cores.
     - low
     - CLK in the event domain, the logic in d_cosim. Transients with a 75 ns step cap and
       xtrtol = 7 (R22). .ci/run prints its wall time.
     - See R17.
   * - R11
     - psrr_chop read at the wrong frequency
     - The 101 kHz tone sits beside the 100 kHz ripple at the output.
     - medium
     - psrr_chop reads the 1 kHz alias of the 101 kHz tone, by a fit at 1 kHz with the 101 kHz
       tone, an offset and a slope over 0.4 ms after two averages over a chopping period
       (meas/psrr.py).
     - The script's test case with the tone at f_chop + 1.5 kHz, read at 1.5 kHz, passes. The
       bench case, run once (psrr_chop deck at typ, mismatch sample 1, schematic, 2.1 ms, read at
       1.5 kHz over 2 ms): 70.99 dB, against 73.82 dB for the same sample at 101 kHz.
   * - R12
     - The quads' Vos on the fold nodes' conductance, g0 Vos / (2 gm1), is the largest offset
       term. The plan put the fold nodes at ~0.20 V under an NMOS stage 2.
     - O1 = Vgs of the stage-2 device, 0.41-0.51 V, fold nodes 0.19-0.25 V, sinks at the knee
       with gds 10 uS at 15 uA: offset 193-246 uV against 25 uV.
     - high
     - Cascoded sinks, fold nodes >= 0.40 V, PMOS stage 2, pair cascodes, quads at 32 um2 (quad_p
       32u/2u since the noise-margin redesign). g0 of each switched node measured (noise bench,
       node-level) and held <= 1 uS on the drawn ota_in.
     - ota_g0_fold 0.360 / 0.266 / 0.525 uS, ota_g0_load 0.581 / 0.573 / 0.712 uS (core run at
       d2ace1e, extracted). Quads' offset terms 3.08 / 2.36 / 4.91 uV, 3 sigma, RSS of 8
       (Operating points, extracted core). offset: 3.15 / 2.50 / 4.87 uV, 30 samples a corner
       (whole sign-off run at d2ace1e). On the way: Design failures, 25 and 26.
   * - R13
     - Clock coupling into the summing nodes becomes offset, and no row measured offset on the
       layout
     - A phase line's coupling imbalance dC to sp and sn becomes offset, 3 uV per 0.1 fF by the
       plan's figure.
     - high
     - The offset row runs on the extracted core (layout keys in signoff/sprquad.toml), so its
       systematic part is in its \|mean\|. Core run row chop_coupling: the largest difference
       between a phase line's couplings to CH_IN's two Cin-side terminals, <= 0.1 fF. The
       assembly's part is open (R26).
     - chop_coupling 7e-5 fF at every corner (core run at d2ace1e, extracted): 0.004 uV. offset,
       \|mean\| + 3 sigma: 3.15 / 2.50 / 4.87 uV (whole sign-off run at d2ace1e). Open for cnet
       and the assembly: signoff/pending, coupling_assembly.
   * - R14
     - The noise estimate lacks the quads' direct term
     - The quad devices' flicker moves the fold and load nodes each half period, and g0 turns it
       into baseband current, g0 Vn_pair(f) / (2 gm1) a node. With g0 = 11.3 uS and gm1 = 252 uS:
       ~250 nV/rtHz at 1 Hz for all four, ~26 at 100 Hz, against 30.
     - high
     - meas/noise.py adds g0 Vn(f) / (2 gm1) at each switched node at each in-band frequency,
       printed as its own part beside the indirect terms. The row is judged on the sum.
     - Quads' part 6.7 / 5.1 / 13.7 nV/rtHz, estimate 20.9 / 18.1 / 27.2 nV/rtHz (schematic, make
       corners, after the headroom redesign). noise, with the quads' terms referred through the
       circuit (R23): 19.2 / 16.9 / 23.6 nV/rtHz (whole sign-off run at d2ace1e).
   * - R15
     - The start-up band is 0.6 V at every corner, not VDD/2
     - slow_cold's output CM 0.587 V reads 13 mV from 0.6 V but 47 mV from VDD/2 = 0.54 V, 3 mV
       inside the 50 mV band.
     - medium
     - meas/startup.py reads the target from the run (v(xdut.vcmo)) and prints the common-mode
       error at the end (cm_err_end_mv).
     - startup: 10.0 / 11.5 / 15.5 us (whole sign-off run at d2ace1e). slow_cold, schematic:
       settled in 13.9 us, 4.9 mV above VDD/2 at 0.8 ms.
   * - R16
     - Quad overlap judged at the gates' mid-swing
     - quad_n's gate mid-swing (~0.26 V) is three decades below the device's current. At
       slow_cold the incoming gate's last ~60 mV may take tens of ns while a fold node falls
       ~60 mV/ns.
     - medium
     - Make-before-break judged from the nodes that the quads switch (R29), beside the drivers'
       overlap rows. The gain bench prints the fold nodes' deepest dip (node-level, extracted). No
       drain-current measure: on the extraction it could read only terminal currents, which carry
       the gates' coupling.
     - quad_n_gap and quad_p_gap met (core run at d2ace1e, extracted; R29). The drain-current
       script had read 1.22-2.05 ns of gap on the extraction (Design failures, 36).
   * - R17
     - CI cost over what a 2-core machine finishes in 120 minutes
     - 2478-2745 s on 8 cores, 15,870 CPU-s: >= 132 min on 2 cores.
     - low
     - xtrtol = 7 and a 75 ns step cap (R22). A startup record of 0.1 ms, since startup_sig took
       over the summing nodes. The project's rows with the longest runs come first. .ci/run prints
       its wall time.
     - Clean-clone .ci/run on 8 cores: 1420 s at d2ace1e, 1444 s at 3414a15 and 1506 s at
       1943cd1 with the same runs, so the 25 minutes are missed by a few seconds in one of three
       runs. A 2-core machine needs about 90 minutes. Open: signoff/pending, ci_time.
   * - R18
     - The operating-point check allowed 0.1 V of quad Vds
     - fast_hot at 0.164 V passes, and 0.12 V would too.
     - medium
     - benches/oppoint.inc checks 0.15 V.
     - A run under 0.15 V voids itself: loop_dm, loop_cm and noise at ff_rwcs before VCASP's
       diode (make corners, schematic; Design failures, 27; R7).
   * - R19
     - The start-up bench's IREF is ideal from VDD = 0
     - 2 uA flows into the bias while the supply is 0, so the reference's own start-up is hidden.
     - medium
     - The startup bench switches the fixture's IREF source off. A bench reference gives iref x
       (1 + tanh((v(vdd) - 0.75 V) / 80 mV)) / 2.
     - startup: 10.0 / 11.5 / 15.5 us (whole sign-off run at d2ace1e).
   * - R20
     - Stale comments
     - bias.sp's vcmi range (0.15-0.3 V stated, 0.39-0.82 V seen), drv_qn's VCASN (0.46 stated,
       0.516 V seen), the vbn_cm decap (1 pF stated, 0.49 pF drawn), the held-phase .ac loss (4%
       stated, 2% by its formula), and the cmfb and VCMO rhigh values without the width
       correction of Design failures, 8.
     - low
     - Each corrected. The cells' comments were rewritten with the redesign.
     - Reading.
   * - R21
     - Transient runs stop at phase edges
     - All 19 stops of the step-1 sign-off run are at a rising clock edge that changes a phase.
       Newton fails down to a 6.25e-20 s step after the dac bridge's ramp start (Design failures,
       9).
     - medium
     - A guard breakpoint 10 ps after each phase's ramp start, from bench elements that touch no
       node of the circuit (benches/clock.inc).
     - The project's own 9 stopped runs, reproduced first, then all finished. Every transient run
       of every row finished (whole sign-off run at d2ace1e).
   * - R22
     - ngspice 45 tightens trtol to 1 in decks with XSPICE devices
     - Offset run at typ: 751 points a chopping period, 76% of them after the phase edges, and 91%
       of the time in device evaluation.
     - low
     - ``.option xtrtol=7`` (signoff/sprquad.toml) and a 75 ns step cap.
     - The same offset run: 33.6 s against 69.8 s, offset 1.317 against 1.320 uV (offset bench,
       typ, one sample, schematic).
   * - R23
     - The quads' noise terms were referred to the OTA's input, not the amplifier's
     - meas/noise.py divided the quads' currents by gm1 alone, while (Cin + Cfb + Cp_sum) / Cin =
       1.21 and the dead time's 1.067 raise them at the amplifier's input: 30.4 to 31.2 nV/rtHz at
       ff / 85 C / 1.08 V against 30, fast_hot 28.7 to 29.6.
     - high
     - meas/noise.py refers each quad current to the input through the circuit: the output per
       ampere injected at o1p/o1n over the output per volt of the input source (one held-phase .ac
       at f_chop each), times 1 / (1 - 2 t_dead f_chop). Both factors are printed
       (quad_factor_ref, quad_factor_dead). The margin won back: tail 32 uA, sinks 19 uA, quad_p
       32u/2u, VCASP from a PMOS diode, drv_qp's pull-down 15u (Design failures, 39-42).
     - Script test: Cp_sum doubled in an ngspice loop gives the expected ratio. Before the
       redesign: 21.6 / 29.6 / 31.5 nV/rtHz at typ / fast_hot / ff 85 C 1.08 V (extracted core).
       noise_margin 19.2 / 16.9 / 23.6, noise_lv 25.1 nV/rtHz (whole sign-off run at d2ace1e).
       Crossings 18.2 (ss_rbcs) and 21.4 (ff_rwcs) nV/rtHz (noise bench, corners/sprquad_x.toml,
       extracted core).
   * - R24
     - rshunt = 1e10 bled each summing node through ~97 MOhm
     - ngspice put rshunt on every node, ~103 of them behind cap_cmim's series resistance on each
       summing node. Rb read 12.99 MOhm against 15.0 (model bench), and the summing nodes sat 78 mV
       below VCMI (gain bench, typ).
     - medium
     - rshunt removed from every configuration (gmin 1e-10 stays). model_cnet reads Rb from the
       current that reaches VCMI alone and prints the node's whole conductance (rb_sum). Row
       sum_cm (project's own): the summing nodes' mean against VCMI within +-5 mV.
     - Rb 15.0 MOhm (model bench, typ). Summing nodes 1.64 mV above VCMI, gain 40.075 dB against
       40.071 dB with rshunt (gain bench, typ, extracted core). sum_cm 1.91 / 1.01 / 3.57 mV
       (whole sign-off run at d2ace1e). Design failures, 33 corrected.
   * - R25
     - The datasheet's output range came from no run, and the model's THD record can't fail
     - The datasheet script typed +-10 mV in and +-1 V out. At slow_cold outn reaches 0.04 V with
       the stage-2 sink in deep triode: H3 -46 dBc and H5 -47 dBc at 10 mV peak (gain bench). The
       model's only nonlinearity is clipping.
     - medium
     - The gain bench prints H2, H3, THD (harmonics 2 to 5) and each output's extremes. ``make
       linearity`` runs it at 3, 5, 7.5 and 10 mV peak at the three corners without mismatch
       (doc/linearity.md). Row full_scale_thd (project's own): THD <= -60 dB at 7.5 mV. The
       model's THD record removed.
     - THD at 10 mV -54.8 / -43.9 / -60.0 dB, at 7.5 mV -76.5 / -71.2 / -77.0 dB (make
       linearity, before the noise-margin redesign): full scale 7.5 mV peak. full_scale_thd -77.7
       / -72.2 / -78.7 dB (whole sign-off run at d2ace1e).
   * - R26
     - Clock coupling into the summing nodes and across Cfb is in no simulated netlist
     - Each block is extracted alone, and cnet and the top level are not drawn. 0.5-1 fF of
       imbalance from a 10 um parallel run is 15-30 uV.
     - high
     - None yet: cnet and the assembly are not drawn. Open until they are drawn and extracted with
       coupling (signoff/pending, coupling_assembly).
     - Sensitivity: the offset bench with a capacitor planted between ph1 and sp (a copy outside
       CI, typ, no mismatch, extracted core): -0.026 uV without, 3.03 uV with 0.1 fF, 30.5 uV
       with 1 fF (ripple 0.06, 0.16, 1.46 mV): 30 uV a fF.
   * - R27
     - The offset record is one summing-node time constant long
     - 0.35 ms against Rb (Cin + Cfb + Cp) ~0.36 ms. A 1.4 ms record at fast_hot read samples 1-5
       10-63% larger in magnitude while settle_uv read 0.06-0.16 uV.
     - medium
     - After R24's fix the 0.35 ms read was compared with a 1.4 ms record. Row offset_settle
       (project's own) bounds each sample's settling figure at 0.25 uV. The record stays
       0.35 ms.
     - 0.35 ms / 1.4 ms, fast_hot, samples 1-5: 1.717 / 1.717, -2.514 / -2.524, -1.134 / -1.134,
       0.114 / 0.140, -2.849 / -2.853 uV (a copy outside CI, extracted core, no rshunt): four
       within 0.4%, sample 4 0.026 uV apart, 0.4% of the corner's 3 sigma. offset_settle
       0.0001-0.015 uV over the 90 samples (whole sign-off run at d2ace1e).
   * - R28
     - The start-up row shows the outputs' common mode, not an amplifier that amplifies
     - The row settles at 10 us while the summing nodes charge from 0 V through Rb for ~1 ms
       (0.50 V of 0.60 at 0.8 ms). With no input and no mismatch its differential check can't
       fail.
     - high
     - Bench startup_sig from VDD = 0 with 3 mV peak at 1 kHz and two mismatch samples a corner.
       Rows startup_gain (gain within 0.1 dB) and startup_sum (both summing nodes within 5 mV of
       VCMI), project's own. The fast start is the planned fix and is not built.
     - Missed: no gain settling inside the 1.2 ms record at any corner. The summing nodes
       12.2-12.4 / 30.9-31.4 mV below VCMI at its end at typ / slow_cold, 872 and 876 us at
       fast_hot (whole sign-off run at d2ace1e). Open: signoff/pending, sprquad:spec:startup_gain
       and sprquad:spec:startup_sum.
   * - R29
     - The quads' no-gap rows hold the gates at half the swing, where a device is far from on
     - At mid-swing a quad device carries ~3e-5 of its current. drv_qp_nogap read 0.796 at
       fast_hot, ~0.11 V short of on.
     - medium
     - Bench core_quad_gap feeds each switched node with its 3 uA alone, and meas/quadgap.py prints
       its worst excursion at a swap in a gap's direction (rows quad_n_gap, quad_p_gap).
       corners/quad_skew.toml skews one driver of each kind to show that a gap reads over the
       limit. Tests with a known gap in tests/test_meas.py.
     - quad_n_gap 64.2 / 67.7 / 56.6 mV against 87 mV, quad_p_gap 31.7 / 28.7 / 34.0 mV against
       52 mV (core run at d2ace1e, extracted). At ae463c9 quad_p_gap read 153.4 mV at fast_hot
       against 93 mV, mended by drv_qp's 15u pull-down (Design failures, 37 and 41). With 2 ns less overlap the
       load nodes rise 138 to 202 mV (core_quad_skew, extracted; Design failures, 41).
   * - R30
     - The drivers' bench fed VCASN and VCASP from ideal sources
     - In the amplifier these nets are the bias block's replicas behind ~75-117 kOhm with their
       decaps, and each swap draws the gates' charge from them.
     - medium
     - core_drv_q takes its rails from the bias block (cells/bias.sp, IREF 2 uA) at the chip's
       10 us period and prints the rails' ripple over a period.
     - At ae463c9 (drivers and quads extracted, the bias block as its schematic): VCASN 8.7-10.1
       mV and VCASP 22.2-23.1 mV peak to peak, and the real VCASP cost drv_qp 0.11 ns at fast_hot
       (1.21 ns with ideal rails). With the 15u pull-down: drv_qp 1.88-2.44 ns (core run at
       d2ace1e), VCASP's ripple 18-19 mV a swap (core_drv_q, extracted; Design failures, 41).
   * - R31
     - The gain was read against the pins, not the bridge
     - The gain bench divided by the 2.976 mV at the pins. Against the 3 mV in series with the
       bridge it is 40.00 against 40.07 dB.
     - medium
     - The gain bench prints gain_bridge_db against the source beside gain_db against the pins.
       The rows gain and func_typ judge the pins' figure, row gain_bridge (project's own) the
       source's. README and datasheet name both.
     - 40.005 dB against the source, 40.075 dB against the pins (gain bench, typ, extracted core).
       gain_bridge 40.01 / 39.99 / 40.00 dB (whole sign-off run at d2ace1e).
   * - R32
     - The start-up-with-signal row couldn't decide its own limit
     - startup_sig read the gain over 1 ms windows in a 1.2 ms record, so with its 0.1 ms hold it
       decided a settling up to 0.1 ms against a 1000 us limit.
     - medium
     - startup_sig starts from VDD = 0 with a static 3 mV input and RST_N released at 20 us. Gain,
       summing nodes and the outputs' common mode are read a chopping period at a time against
       the record's last 50 us, with 50 us in band before that. The 0.32 ms record decides a
       settling up to 250 us after RST_N (printed as decides_us). A 1 kHz tone can't be read
       over windows short against 100 us: a fit over 0.1 ms amplifies a residual about a
       thousandfold.
     - Script tests: a synthetic gain step on a window's edge and inside a window, from below
       and above, at 70 and 120 us after RST_N, a 0.09 and a 0.107 dB step, the hold's
       boundary, a gain still rising, and records that must fail (tests/test_meas.py). Rows
       fast_start_gain, fast_start_sum, fast_start_settled, startup_gain and startup_sum decided
       at every corner (below, M1).
   * - R33
     - The gap rows ran on ideal cascode rails
     - core_quad_gap and core_quad_skew held VCASN and VCASP by ideal sources, while the bias
       block's rails bump by about 10 and 19 mV at each swap. The limits came from those rails.
     - medium
     - Both gap benches take VCASN and VCASP from cells/bias.sp at the chip's 10 us period, the
       skew bench with one bias block per driver pair. Derived again from the skew run on the
       real rails, the limits would be 94 and 70 mV: the largest coupling with 1 to 6 ns of
       extra overlap (90.8 mV fold at typ, 69.2 mV load at fast_hot, both at 6 ns) plus what
       0.1 ns of gap adds. A limit is never eased, so 87 and 52 mV stand. A driver with several
       ns more overlap than the drawn ones would fail them without a gap (Design failures, 46).
     - Unskewed drawn drivers, extracted: fold dip 71.6 / 76.2 / 64.4 mV against 87, load rise
       49.9 / 47.3 / 51.7 mV against 52 (whole sign-off run at c9d5b91, core configuration). With
       2 ns less overlap (a gap at mid-swing) 297-384 mV and 167-212 mV, so a gap is still caught
       (core_quad_skew, signoff sim).
   * - R34
     - The closed-loop bandwidth left the design's window
     - gm1 rose by a third with Cc unchanged: bw 25.1 / 25.8 / 24.0 kHz and 30.3 kHz at ss_rbcs,
       against 12-25 kHz (at most f_chop / 4, so the chopped loop stays linear).
     - medium
     - Cc 20 to 27 pF in stage2 (25 pF left ss_rbcs at 24.4 kHz). Row bw_max <= 25 kHz at every
       corner, of the project's own.
     - loop_dm and loop_cm, signoff sim, extracted core: bw 18.66 / 19.16 / 17.96 kHz and 17.67 /
       22.58 / 15.30 kHz at ff_hot_lv / ss_rbcs / ff_rwcs; pm_dm >= 91.6 deg, pm_cm 82.9 /
       91.3 / 74.6 deg, at least 74.6 at the crossings.
   * - R35
     - The noise estimate added one node's two quad terms in power
     - At each switched node the pair's difference draws g0 / 2 and 2 f_chop Cp with one sign,
       so the quads' part read 8-15% low.
     - medium
     - meas/noise.py adds each node's direct and indirect terms as amplitudes and the four nodes
       in power, in the noise estimate and the quads' offset terms. Operating points follows.
     - Script test with g0 and Cp both non-zero, in both orders (tests/test_meas.py). Noise bench,
       extracted core: 19.68 / 17.28 / 24.33 nV/rtHz, noise_lv 25.95 nV/rtHz against 27 (whole
       sign-off run at c9d5b91, Cc 27 pF and sreset in place).
   * - R36
     - The ota_in block bench was not moved to the redesign
     - core_ota_in held the load nodes at VDD - 0.18 V, so ota_g0_load read 0.573 uS at slow_cold
       where the amplifier's load node has 0.680 uS.
     - medium
     - core_ota_in takes its rails from cells/bias.sp. vctl comes from a diode-connected copy of
       the load behind an on quad_p device on VCASP, fed the fold sources' mean current, and la
       and lb follow it through a unity buffer. A VCASP diode copy alone set the Vsd but not the
       current (11-17% off).
     - ota_g0_load 0.612 / 0.681 / 0.673 uS against the noise bench's 0.612 / 0.680 / 0.679 uS;
       ota_gm1 388 / 442 / 332 uS against 388 / 442 / 332 (core_ota_in, extracted ota_in).
   * - M1
     - A fast start that shorts the summing nodes to VCMI opens the loop
     - With sp and sn held at VCMI there is no feedback, the outputs rail, and at the release
       Cfb holds their error as a chopped-domain offset that only Rb removes (0.3-0.5 ms).
     - high
     - cells/sreset.sp: a 100 kOhm rppd from each summing node to VCMI, through a transmission
       gate, while RS is high, beside Rb and with the loop closed. Both switches on one driver.
       clkgen's RS is high in reset and until the 384th clock (60 us) after RST_N rises. Every
       transient bench releases RST_N at its start (benches/clock.inc). Planted fault
       sreset_wrong_node.patch (the second resistor on sp).
     - startup_sig, 2 samples a corner, extracted core (whole sign-off run at c9d5b91): gain
       within 0.1 dB 60-70 / 50 / 70 us after RST_N, summing nodes within 5 mV after 10-20 / 20 /
       10 us, from VDD = 0 70-90 us. Noise bench with sreset in place
       and RS low against sreset removed: 19.30 against 19.26 nV/rtHz at typ, 23.74 against 23.68
       at fast_hot. The fault leaves sn 176 mV below VCMI at the record's end and no settling
       (fast_start_settled = 0, typ). The model's start from 10 mV of summing-node error: -8.8 uV
       left at RS's fall, against 8.54 mV without RS (make model, typ).
   * - M3
     - The plan's full scale was five times what the outputs can swing
     - +-75 mV at 26 dB is +-0.75 V a side around 0.54 V at 1.08 V, past both rails, while the
       class-A stage reaches ~+-0.3 V a side at slow_cold.
     - high
     - Full scale from the linearity rows, not the plan (R25). The 26 dB range isn't built.
     - Linearity sweep with the outputs' extremes printed (R25): 7.5 mV peak at 40 dB, the
       outputs 0.17 V from either rail at slow_cold.
