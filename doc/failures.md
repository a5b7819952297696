# Design failures

We record here each design failure met while building sprquad, with its cause and its fix. A limit
still missed is recorded as an attempt, and a row may be left out of reach only after three
recorded attempts. Every figure names the run that made it. "Schematic" means transistor-level
cells with estimated wire loads, and the core's seven blocks are drawn (layout/core.tcl,
signoff/sprquad_core.toml).

## Offset

### 1. Residual offset about 200 uV, not 25 uV (attempt 1 of the offset row)
- **Seen.** Offset row, schematic, 30 mismatch samples a corner, stage 2 at W/L = 1 (the second
  whole sign-off run). The offset, |mean| + 3 sigma, was:

  | corner | offset (uV) | sigma (uV) | samples |
  |---|---|---|---|
  | typ | 230 | 75 | 30 |
  | slow_cold | 264 | | 30 |
  | fast_hot | 221 | | 28 (2 stopped, failure 9) |

- **Seen before that.** One sample (seed 3) was run alone. Its differential output averaged 19.6
  to 21.9 mV over whole chopping periods from 50 us to 300 us. That is about 200 uV at the input,
  steady within 4 uV (settle_uv), with 375-700 mV of triangle ripple still decaying.
- **Not the ripple.** The same bench at typ without mismatch, with 100 pA injected into one
  summing node, leaves 17 uV at 100 us, falling to 3 uV at 1.1 ms. The 100 pA is a 1.5 mV DC
  error at the OTA input and gives 670 mV of ripple.
- **Cause.** The quads' Vos acts on the output conductance of the fold nodes (design review
  table, R12, case 1). Each half period the fold node moves by the quad pair's Vos. The
  conductance g0 on it turns that into a current, which the quad steers as DC. The offset is
  g0 Vos / (2 gm1) a node. The operating point at typ (the loop_dm deck's circuit) gives:
  - the sink's gds 10.5 uS (15 uA at Vds 0.21 V, at the edge of saturation)
  - the input device's gds 0.8 uS
  - g0 = 11.3 uS against gm1 = 252 uS, so 0.022 Vos a fold node

  For Vos (1 sigma) = 2.0 mV that is 45 uV a fold node and 63 uV (1 sigma) for both. 3 sigma is
  about 190 uV, as seen. The load nodes add 7.6 uV (1 sigma) each (gds 2.5 uS, Vos 1.6 mV).
- **Fix.** The next step (corners and mismatch) lowers g0 at the fold nodes about 20 times and
  sets the quads' Vos and Cp together:
  - the sinks out of the knee (longer L, lower current density, or cascoded)
  - a fold node with more Vds where the stage-2 level allows
  - larger quads if the 350 fF Cp bound still holds

  The row stays in signoff/pending meanwhile.

### 24. Offset 29.8 uV after the headroom redesign (attempt 2 of the offset row)
- **Seen.** Offset bench, typ, 8 mismatch samples, schematic. The design then had cascoded sinks,
  a PMOS stage 2, a supply-tracking VCASN and larger quads (see Operating points). |mean| +
  3 sigma was 29.8 uV (sigma 9.5 uV), against the first cut's 222 uV. The outputs still carried a
  square wave at f_chop of 340-400 mV pp, decaying by ~25% every 100 us.
- **Cause.** There were two parts. The run started from a railed operating point, and the square
  wave was the summing nodes relaxing through Rb (tau ~0.35 ms). The mean of one window of it
  drifts by ~A T / (4 tau), with the sign of the window's first half period, and this read as
  several uV of random offset (failure 25). Under it a real offset of ~9 uV sigma remained
  (failure 26).
- **Fix.** Failures 25 and 26.

### 25. A decaying square wave read as offset
- **Seen.** Failure 24. A synthetic record of 2 mV under a 300 mV square decaying with
  tau = 350 us reads 4.6 uV (input) off with a one-window mean (tests/test_meas.py).
- **Cause.** The start. With mismatch the held-phase operating point is railed. The summing nodes
  then hold a large error, which decays through Rb as a square at f_chop. The mean of a decaying
  square over whole periods is not zero.
- **Fix.** The offset and supply-rejection benches set their operating point through the DC-only
  path and release it in the first microsecond (benches/dcpath.inc), so the run starts unrailed.
  meas/offset.py and meas/psrr.py also average the window with the same window half a chopping
  period earlier, where the drift has the other sign. This is exact for a linear decay.
- **Result.** On the offset bench (typ, 8 samples) the ripple fell to 3.5-34 mV pp and settle_uv
  to 0.01-0.10 uV. The offset stayed at sigma 9.1 uV (failure 26).

### 26. quad_n's Vos stepped the input pair's drain (attempt 3 of the offset row)
- **Seen.** Offset bench, typ. One sample was drawn again with mismatch in one group of blocks at
  a time and the other devices at mm_ok = 0 (scratch copies of the deck, seeds 11-14). With
  quad_n alone it read 8.8 / 0.7 / -2.8 / 6.4 uV. Each of these groups read below 1.1 uV:
  - quad_p alone
  - the OTA's pair, sinks and loads alone
  - the drivers alone
  - the choppers and drv_ch alone
  - stage 2, CMFB, bias and cnet together

  The budget's direct and indirect terms of quad_n (g0 0.70 uS, Cp 310 fF, Vos 1 mV sigma) give
  about 1.5 uV sigma, not 6.
- **Cause.** Each half period the fold node steps by quad_n's Vos (0.23 and -0.34 mV in the
  sample with 8.8 uV). The fold node was the input pair's drain. The step therefore reached the
  pair through its drain conductance and its drain-to-gate charge, with the chopping's sign.
- **Fix.** PMOS cascodes between the pair and the fold nodes (ota_in, xm_pc_a/b), with gate
  vbp_pc from a replica in bias. The same sample then read 0.85 uV. The offset bench at typ with
  8 samples read |mean| + 3 sigma 2.2 uV. g0 at the fold nodes fell from 0.70 to 0.24 uS (typ).
  The fold node's Cp fell from 310 to 157 fF because the pair's drains left it.

## Redesign of the first stage (cascoded sinks, PMOS stage 2)

### 21. Quad branch current from 4.5 uA to 2.5 uA over the corners
- **Seen.** loop_dm operating point, schematic, first cut of the redesign. The sinks carried
  16.5 / 15.4 / 14.6 uA at slow_cold / typ / fast_hot against a pair of ~12 uA, so the quads
  carried 4.5 to 2.5 uA. The fold node sat at 0.397 V at slow_cold, below the intended 0.40 V,
  and the output common mode was 89 mV off (failure 22).
- **Cause.** The sinks (6u/4u, two 3 um fingers) mirrored a 0.8 um master. The narrow-width
  effect made the ratio 8.2 at typ, 8.8 at slow_cold and 7.7 at fast_hot instead of 7.5
  (single-mirror runs). The branch current is the small difference of two large ones.
- **Fix.** Sinks of eight 0.8 um fingers, the master's width. The ratio is then 7.44 to 7.64 over
  the corners, the branch 3.0 to 3.3 uA and the fold 0.410 V at slow_cold (loop_dm, schematic).

### 22. Output common mode 89 mV above VDD/2 at slow_cold
- **Seen.** loop_dm operating point, schematic, slow_cold. The output common mode was 0.629 V
  against VCMO 0.540 V.
- **Cause.** The cmfb error pair (1u/2u, strong inversion) had too little gm. The loads needed
  1.3 uA more than the diode ratio gave, and the pair's imbalance for it was ~90 mV.
- **Fix.** The pair at W/L 8, in weak inversion, where the error is 2 dI n UT / I. With the sink
  fix of failure 21 the error is +5 / +8 / +5 mV at typ / slow_cold / fast_hot.

### 23. Noise figures not unique on the extracted core
- **Seen.** Noise bench on the extracted core. noise.py stopped with "device label 'qp' is not
  unique".
- **Cause.** Sign-off ties quad_p's floating substrate through resistors (r.xdut.xqp.rfloat0,
  r.xdut.xqp.rsubstrate). The label dropped an element's last name part as if it were the model
  device of a kit subcircuit.
- **Fix.** The last part is dropped only for kit subcircuit devices (type n). Tests cover both
  forms.

### 27. quad_p out of its 0.15 V at the crossing ff / 85 C / 1.32 V with slow passives (attempt 1; mended in 40)
- **Seen.** make corners, loop_dm, schematic, at the crossing ff_rwcs (mos_ff, res and cap wcs,
  1.32 V, 85 C). quad_p's Vds was 0.129 V against 0.15 V, so the operating-point check voids
  loop_dm, loop_cm and noise there. Every other corner and crossing keeps >= 0.166 V (sprquad at
  the corners and crossings).
- **Cause.** The loads' Vsd is set by a resistor (2 uA through 100 kOhm rppd, VCASP replica). It
  is therefore largest with slow passives (0.22 V). O1 = VDD - Vsg2 is highest with fast, hot
  PMOS (Vsg2 0.35 V). The two meet only at this crossing.
- **Tried.** 90 kOhm (346 squares) gave 0.149 V at ff_rwcs. At fast_hot the loads' gds then rose
  to 1.18 uS and the noise estimate to 31.4 nV/rtHz (loop_dm and noise, schematic). It was
  reverted.
- **Next.** A load Vsd that follows the stage-2 Vsg, or loads of lower gds at 0.15 V (48u/4u).
  The first would be a current Vsg2_replica / R into the VCASP replica's resistor, a ratio of like
  resistors. The crossing stays listed in signoff/pending meanwhile.
- **Attempt 2**, which mends it, is failure 40.

## Clock generator co-simulation

### 2. Icarus through d_cosim prints an error line at every rejected analog step
- **Seen.** Gain bench, typ, 1.2 ms, with the clock generator in Icarus (d_cosim, ivlng). The log
  held 673 lines "Error: time reversal ... in Icarus Shim VPI!". The sign-off tool voids a run
  whose log holds an error line.
- **Cause.** d_cosim cannot abandon a time step. Its Icarus shim complains whenever ngspice backs
  up after Icarus has run to the end of the rejected step.
- **Fix.** The decks run the same RTL through d_cosim built by Verilator (ngspice's vlnggen).
  Verilator's shim keeps no time of its own. The same 0.2 ms run gave the same output to 7 digits
  and the same 8405 time points either way. Icarus keeps the reset test of the logic.

### 3. Clock edges lost or repeated with 1 us time steps
- **Seen.** A diagnostic run of the offset bench (typ, mismatch seed 3, 80 us, steps up to 1 us).
  The chopper phases changed after 4.06 to 4.84 us instead of 5.00 us. c1 and c2 were both high
  for 625 ns at once, which shorted the outputs through CH_FB (vod stuck at 0.2 mV).
- **Cause.** One analog step spanned more than one edge of the 156 ns clock, and d_cosim then
  dropped or repeated clock edges.
- **Fix.** Every transient bench limits its step to 50 ns. The same run then kept every interval
  at 5.000 us (4.999 to 5.001), at 12% more run time. Every transient bench also checks in
  benches/phasecheck.inc that c1's rising edges stay a whole number of periods apart (within
  10 ns), and voids the run otherwise.

### 29. False unknown outputs in the clock generator's bench under Icarus
- **Seen.** The first cut of tb/clkgen_tb.sv and tb/clkgen_reset_tb.sv was run in Icarus 13 on
  copies of rtl/clkgen.sv with a slip planted by hand. It reported "unknown output" failures at
  samples whose printed outputs were all 0 or 1. With the q decode one clock late, 4 of the first
  8 failures printed were such. In the reset test it was every clock edge after the first q slip.
- **Cause.** Icarus 13's $isunknown can return 1 for a concatenation or a function's result with
  no bit x or z, depending on where it is evaluated. Checked alone, $isunknown({a, b}) with a = 0
  and b = 1 printed 1, and 0 in a later statement. On a plain vector variable it was right. The
  clean RTL had passed with it.
- **Fix.** Both benches test (^v) === 1'bx instead, which is x when any bit is x or z and reads
  alike in Icarus and Verilator. The same copies then counted only the checks that the slips
  break.

## Operating point and bias

### 4. Fold nodes at 0.11 V
- **Seen.** Core operating point at typ, with the choppers held and the DC loop closed through a
  bench path. VCASN was 0.379 V and the fold nodes 0.113 V, so the sinks had 0.11 V of Vds.
- **Cause.** The VCASN diode (1u/2u at 2 uA) ran at too low a current density.
- **Fix.** The diode at 0.4u/3u. At typ VCASN is then 0.516 V, the fold 0.203 V and quad_n's Vds
  0.176 V.

### 5. Output common mode 76 mV above VDD/2
- **Seen.** Same run. The output common mode was 0.676 V against VCMO 0.600 V.
- **Cause.** The tail gave 17.9 uA, not 20, because its diode replica sits at Vsd = Vsg and the
  tail at 0.25 V. The 1:5 load mirror gave 4.5:1 because of the diode's larger Vsd. The loads
  therefore needed 1.23 uA of the cmfb pair's 1.87 uA.
- **Fix.** Tail 22u (not 20u) and loads 13u (not 10u). The output common mode is then 0.604 V at
  typ. The error over corners was left to the next step.

### 6. A DC bench path from each output to its summing node latched the common mode
- **Seen.** The first DC-only bench path was 1 MH from each output through a VCMI - VCMO source.
  It gave an operating point with both outputs at 1.195 V and the input pair off.
- **Cause.** It tied the common mode of the summing nodes to that of the outputs, which is
  positive feedback. When the output common mode rises, the input common mode rises and the
  pair's current falls. The sinks then pull O1 down, and the output common mode rises further.
- **Fix.** The path takes only the output difference, VCMI + (v(outn) - v(outp))/2, so neither
  common mode moves. It first reached sp through 1 GH. In the first whole run (gear integration)
  21 of 30 supply-rejection runs then stopped with "timestep too small". The path is now a
  transconductance behind a 1e5 s low-pass (benches/dcpath.inc), which holds its operating-point
  current through a transient as the inductor did.

## Choppers and capacitor network

### 7. CH_IN at the Ron limit broke the gain budget's time-constant line
- **Seen.** chop_tg with Wn = 24u met Ron <= 1 kOhm (859 Ohm at VDD/2, slow_cold). With Rfb
  matched at typ, the time-constant mismatch read 0.57% at slow_cold against 0.25%.
- **Cause.** Ron rises eight times from typ to slow_cold, while Rfb is matched at typ only.
- **Fix.** Wn = 40u, with Wp = 48u for balanced injection. The mismatch is then 0.20% at
  slow_cold and 0.05% at fast_hot (block runs, schematic).

### 8. Rb 16.4 MOhm instead of 15 MOhm
- **Cause.** The kit's resistor model subtracts its width correction (xw) inside the subcircuit
  and again in the model card. w / l alone therefore gives the wrong value.
- **Fix.** tools/gen_cnet.py sizes rhigh and rppd with length factors calibrated by simulation.
  At typ Rb is then 15.00 MOhm and Rfb 106.17 kOhm.

## Simulation

### 9. "Timestep too small" at phase edges
- **Seen.** In mismatch runs of the transient benches ngspice stopped with "timestep too small
  ... timestep = 6.25e-20: trouble with node brp" (once iref), always at a phase edge. The same
  runs stop at the same instant again, with gear integration too. In the fourth whole sign-off
  run this stopped 6 of 90 offset runs, 6 of 15 psrr_lf, 6 of 15 psrr_chop and the typ start-up
  run. A rerun on the schematic (signoff sim, 3 runs at once) gave the 9 stops in the table
  under Runs: 1 of the 30 offset samples at typ, 6 of 15 psrr_lf runs, 1 of 5 psrr_chop runs at
  typ, and the start-up run at typ.
- **Cause.** In all 9 the last accepted point is 0.201 ns after a rising clock edge that changes
  a phase (counts 0, 2, 32, 34). That is the logic's 0.2 ns and the hold gate's 1 ps after the
  edge, where the dac bridge starts its 100 ps ramp. A dac_bridge posts a breakpoint at its
  ramp's start only. The next step (~134 ps, from the steps before) therefore holds the whole
  ramp and the switching of the buffer, driver and chopper at once. Newton fails, and each retry
  is 1/8 of the last, down to the least step (1e-11 of the 50 ns cap), where the run stops.
- **Seen on a copy.** On a copy of the psrr_lf fast_hot sample 4 deck (to 100 us), the fix below
  with its delay at 300 ps, a breakpoint after the ramp, still stopped at 70.860 us. At 50 ps,
  inside the ramp, it ran through.
- **Tried before.** Each of these mended some runs and broke others:
  - the 1 pF on each bridge output (kept, in the fixture)
  - gear
  - reltol 1e-4
  - the options in signoff/sprquad.toml
  - the logic's delay at 1 ns
  - the hold gates at 50 or 200 ps
  - dac ramps of 150 or 200 ps
- **Fix** (benches/clock.inc, design review table, R21). Each phase also goes through a 10 ps
  digital delay into a second dac bridge that drives only 1 MOhm to ground. The breakpoint that
  it posts while that step's events are handled cuts the first step of every edge to 10 ps,
  followed by 1-20 ps steps through the ramp. It touches no node of the circuit.
- **Runs.** All 9 stopped runs finish. Node brp unless named:

  | bench | corner | sample | stopped at (us) | with the fix |
  |---|---|---|---|---|
  | offset | typ | 19 | 155.547 | 18.20 uV |
  | psrr_lf | typ | 4 | 605.547 | 84.73 dB |
  | psrr_lf | slow_cold | 2 | 200.860 | 93.95 dB |
  | psrr_lf | slow_cold | 4 | 515.860 | 85.21 dB |
  | psrr_lf | slow_cold | 5 | 400.860 (node iref) | 103.06 dB |
  | psrr_lf | fast_hot | 1 | 95.860 | 93.54 dB |
  | psrr_lf | fast_hot | 4 | 70.860 | 81.97 dB |
  | psrr_chop | typ | 4 | 45.547 | 95.94 dB |
  | startup | typ | | 70.547 | 15.2 us |

  The same samples without and with the fix gave:
  - offset_uv within 0.08% (typ, samples 1-18)
  - psrr_db within 0.2% for the 9 psrr_lf runs that finished at the 3 corners and 4 psrr_chop
    runs at typ
  - gain 39.9982 dB and phase -2.683 deg both (typ)
  - the quads' overlaps within 0.02%
  - idd 55.957 and 55.965 uA

  The fix costs 1.5-2.5% more points (offset typ sample 1: 26,057 and 26,418). These were not
  run with it:
  - offset with 30 samples at slow_cold and fast_hot (3 samples each ran, all finished)
  - psrr_chop at slow_cold and fast_hot with 5 samples (2 each)
  - the whole sign-off run

### 10. quad_n out of saturation at fast_hot
- **Seen.** Whole sign-off run, schematic. loop_dm, loop_cm and noise at fast_hot stopped at
  their operating-point check. O1 was 0.324 V, the fold node 0.240 V and quad_n's Vds 0.084 V,
  below the check's 0.1 V line. The target is 0.15 V. The gain there read 39.7002 dB, at its
  lower limit.
- **Cause.** O1 is the stage-2 device's Vgs. With W/L = 1 it fell to 0.32 V at fast_hot, while
  the fold node rose with VCASN - Vgs(quad).
- **Fix.** The stage-2 device at W/L = 0.5 (1u/2u). O1 is then 0.41 V at fast_hot and at
  ff / 85 C / 1.08 V, and quad_n keeps Vds >= 0.164 V at every corner (Operating points). The
  gain at fast_hot is 39.96 dB (gain bench).

### 11. CM phase margin 40 deg after the stage-2 change
- **Seen.** With the stage-2 device at 1u/2u (gm2 37 uS) and Rz still 16 kOhm, pm_cm was
  52.6 deg at typ and 40.3 deg at fast_hot (loop_cm runs).
- **Cause.** Rz = 16 kOhm was 1/gm2 of the first stage 2. Against the new 27 kOhm it left the
  right-half-plane zero near the CM crossover.
- **Fix.** Rz 36 kOhm (1.3 / gm2, a left-half-plane zero near p2) and 400 fF across each cmfb
  sense resistor. pm_cm in deg (loop_cm, schematic), with the values tried on the way:

  | Rz | across each sense resistor | typ | slow_cold | fast_hot |
  |---|---|---|---|---|
  | 16 kOhm | | 52.6 | | 40.3 |
  | 25 kOhm (tried) | | | | 53.5 |
  | 25 kOhm (tried) | 400 fF | | | 57.8 |
  | 31 kOhm (tried) | 400 fF | | | 66.5 |
  | 36 kOhm | 400 fF | 89.6 | 102.6 | 73.8 |

### 12. Quad gate overlap below the 1-3 ns target
- **Seen.** Gain bench. t_ov was 0.90 ns (quad_n) and 0.56 ns (quad_p) at typ, and 0.83 /
  0.53 ns at fast_hot.
- **Cause.** The drivers' feedback delays (two starved inverters, L = 1 um) were too short.
- **Fix.** L = 1.4 um in drv_qn and 1.6 um in drv_qp. The overlap is then 1.45 to 1.81 ns over
  the three corners in the whole circuit (gain bench), with gap 0 at every transition.

## Measurement

### 13. Negative Cp at slow_cold
- **Seen.** Noise bench, slow_cold. Cp at the fold nodes read -0.99 pF (Im(Y)/w at 2 MHz), and
  the noise script refused it.
- **Cause.** 2 MHz is near the OTA's GBW. There the fold node's admittance carries the loop's
  phase, not just its capacitance. At typ the same method read 319 fF.
- **Fix.** Im(Y)/w at 100 MHz, far above the loops. At typ it reads 84 fF at the fold nodes and
  35 fF at the load nodes. This is in line with the devices' own capacitances at the operating
  point: css 20 fF and 2 x 4 fF of overlap for the quad devices, and ~40 fF for the pair's drain
  junction and overlap.

### 30. A start-up that never settled read as met
- **Seen.** cmfb_rail bench at typ, slow_cold and fast_hot, with drv_qn built inverting (the
  planted fault, on a patched copy). The outputs railed at +-1.1 to 1.3 V differential, yet
  meas/startup.py printed settle_us = 200 (the record's length) with settled = 0. That is inside
  the row's 1000 us.
- **Cause.** The script gave the record length as the settling time of a run that never settled.
  The rows startup and cmfb_rail_start judge settle_us alone.
- **Fix.** A run not settled by the end of its record prints no settle_us and prints
  settled = 0. Its settling time is undecided, so a row on it gets no value and fails. The
  project's row cmfb_rail_settled (>= 1) judges settled. The tests now require both.
- **First fix.** It made the script fail outright. Signoff then counted the planted fault's runs
  as errors, not as a row gone from pass to fail, and its faults check failed (clean-clone
  .ci/run).

### 33. Swap charges read from a ringing current (model bench, model_inj)
- **Seen.** The model bench's swap-charge run (benches/model_inj.sp, typ, extracted choppers)
  read -13.5 fC left on each summing node by the swap 1 -> 2 in the first chopping period and
  -3.3 fC in the second (a scratch copy run for two periods). The current in each virtual-ground
  source swung +-4.5 uA from one time point to the next all through each phase.
- **Cause.** Trapezoidal steps ring on a capacitor's current into an ideal source. An integral
  whose window ends between time points reads half a swing (4.5 uA x 2 ns). Under it was a
  steady -6.33 nA into each summing node, which every window took in.
- **Cause of the steady current.** It was first put down to rhigh's body. It was the option
  rshunt = 1e10, which ngspice puts on every node, including the internal node behind each of
  cnet's ~103 MIM units on a summing node. That is ~97 MOhm from each summing node to ground
  (0.6 V / 97 MOhm = 6.2 nA). The same leak read Rb as 12.99 MOhm in the model bench and held
  the summing nodes 78 mV below VCMI in the gain bench at typ.
- **Fix.** Gear integration in that deck alone, and the steady current, measured before the
  first swap, taken out of each window. The run then reads -0.444 fC in both periods (1 -> 2) and
  -0.427 fC (2 -> 1), the same to 0.1 aC. The model takes the two sides' difference, 2 aC.
- **Fix of the leak.** rshunt is gone from every configuration, and gmin stays. The model bench
  at typ then reads Rb 15.0 MOhm. The gain bench at typ reads the summing nodes' mean 1.64 mV
  above VCMI over the last 0.5 ms and a gain of 40.075 dB (40.071 with rshunt).

### 34. The model read 0.03 dB high at slow_cold (row model_gain)
- **Seen.** Model bench, extracted core, first version of the model, with CH_IN's plates taken
  straight to the pins. At slow_cold the model read 40.094 dB against the transistors'
  40.062 dB. The two differed by 0.004 dB at typ and 0.002 dB at fast_hot.
- **Cause.** The loop reads a spike on the summing nodes as a gain of
  1 + 4 f_chop (R_f Cfb - R_in Cin) (design review table, R3), with R_in the input's whole
  resistance. Driven at its pins, the model still has CH_IN's Ron. That is 394 Ohm at slow_cold
  (8.7 ns with Cin, 0.030 dB) and 63 Ohm at typ.
- **Note.** Against the bridge's own source the transistors read 40.00 dB. The bridge's 1 kOhm
  adds 4 f_chop 1 kOhm Cin to the input's time constant and takes the same from the pins' mean.
- **Fix.** The model's input plates approach the pins as exp(-t / Ron_in Cin), with Ron_in from
  chop_tg alone. The integral under the approach, which the loop reads, is Ron_in Cin whatever
  Cp_sum. The difference is then 0.0007 / 0.0006 / 0.0005 dB at typ / slow_cold / fast_hot.

### 36. The quads' gap read from terminal currents (row quad_gap)
- **Seen.** Core run, bench core_quad_i (drawn quads and drivers, extracted). It read 1.22 /
  1.68 / 2.05 ns of gap at fast_hot / typ / slow_cold against 0, while the schematic's channel
  currents overlapped by 0.30-0.33 ns.
- **Cause.** The extraction renumbers the devices, so the script read the terminal currents of
  the o1 sources. The gates' coupling drives both below 10% of the branch current for ~2 ns at
  each swap.
- **Fix.** We judge the nodes that the quads switch. benches/core_quad_gap.sp feeds each of fa,
  fb, la and lb with its 3 uA alone. meas/quadgap.py prints each node's worst excursion from its
  level before a swap, in the direction that a gap moves it (a fold node falls, a load node
  rises). The rows quad_n_gap and quad_p_gap replace quad_gap. Their limits, 87 and 93 mV, are
  the coupling seen with ample overlap plus what 0.1 ns of gap adds at 3 uA over the node's Cp.
  The bench derives them. The drain-current script and its tests are gone.
- **Check that the measure sees a gap.** corners/quad_skew.toml runs the same bench with a second
  driver of each kind, whose phase 1 is widened by `skew` at both ends. One quad takes g1 from it
  and g2 from the usual driver, so it gets skew more overlap at both swaps. The other quad gets
  skew less. The "less" quad's overlap at mid-swing is the drivers' own (quad_n 1.3-1.6 ns,
  quad_p 1.2-2.5 ns over the corners) less skew. skew = 2 ns therefore leaves quad_n with a gap
  at mid-swing at every corner. Readings in mV from `signoff sim -j 1 corners/quad_skew.toml
  core_quad_skew --at skew=...`, extracted:

| corner | reading | skew 0 | 0.5 ns | 1 ns | 1.5 ns | 2 ns | 3 ns | 6 ns |
|---|---|---|---|---|---|---|---|---|
| typ | fold dip, less overlap | 65.0 | 57.8 | 99.6 | 225.7 | 355.1 | 468.0 | 607.5 |
| typ | fold dip, more overlap | 65.0 | 71.8 | 80.2 | 80.6 | 81.1 | 82.5 | 83.5 |
| typ | load rise, less overlap | 84.2 | 116.2 | 171.5 | 241.5 | 323.7 | 454.6 | 500.0 |
| typ | load rise, more overlap | 84.2 | 76.1 | 73.9 | 74.4 | 74.3 | 78.5 | 85.9 |
| slow_cold | fold dip, less overlap | 68.1 | 68.7 | 111.9 | 206.5 | 289.1 | 426.5 | 628.4 |
| slow_cold | fold dip, more overlap | 68.1 | 76.9 | 80.4 | 82.9 | 79.3 | 79.6 | 78.6 |
| slow_cold | load rise, less overlap | 57.5 | 56.6 | 62.4 | 99.4 | 191.3 | 404.6 | 565.7 |
| slow_cold | load rise, more overlap | 57.5 | 59.7 | 60.7 | 63.0 | 66.8 | 70.4 | 75.9 |
| fast_hot | fold dip, less overlap | 57.7 | 48.4 | 77.1 | 240.4 | 381.4 | 483.8 | 575.9 |
| fast_hot | fold dip, more overlap | 57.7 | 68.9 | 74.8 | 77.2 | 75.8 | 76.0 | 79.6 |
| fast_hot | load rise, less overlap | 153.4 | 193.6 | 238.1 | 289.5 | 338.5 | 388.8 | 414.9 |
| fast_hot | load rise, more overlap | 153.4 | 123.0 | 102.4 | 91.8 | 87.6 | 85.8 | 91.7 |

- **Result.** Every case with a gap at mid-swing reads 206 mV or more, over twice the limit. A
  fold node leaves its coupling level once the mid-swing overlap falls to 0.4-0.6 ns (typ and
  slow_cold at skew 1 ns). At fast_hot quad_n still reads 77 mV with 0.3 ns left. With more
  overlap the readings settle at 75-84 mV on the fold nodes and 60-92 mV on the load nodes. That
  is the coupling in the limits.

### 37. quad_p's load nodes at fast_hot: the incoming device on too late (row quad_p_gap; mended in 41)
- **Seen.** core_quad_gap, fast_hot, extracted. la and lb rise 153.4 mV at each swap against
  93 mV (typ 84.2, slow_cold 57.5 mV). With skew more overlap (failure 36) the rise falls to
  123.0 / 102.4 / 91.8 / 87.6 mV at 0.5 / 1 / 1.5 / 2 ns. At the drivers' own overlap, therefore,
  the incoming device does not yet carry the branch when the outgoing one turns off.
- **Cause.** drv_qp pulls the incoming gate down to VCASP (0.764 V at fast_hot) through an NMOS
  with ~0.56 V of Vgs, so the gate's last 0.1 V is slow. When the outgoing gate rises, 1.2 ns
  after the mid-swing crossing, the incoming gate is still at 0.88 V. That is 0.24 V of Vsg
  against the 0.37 V that 3 uA needs. The load node rises until the incoming device carries the
  branch, and the outgoing gate's coupling adds to it. With its rails from the bias block
  (core_drv_q), VCASP also rises 23 mV at each swap, and drv_qp's mid-swing overlap at fast_hot
  falls from 1.21 to 1.10 ns.
- **Next.** More drive on the last part of the incoming edge at fast_hot, from a wider output
  NMOS in drv_qp. More feedback delay would take slow_cold's 2.5 ns over 3 ns. The row stays in
  signoff/pending until the drivers change.

### 38. A gain still rising read as settled (bench startup_sig)
- **Seen.** startup_sig at typ without mismatch (first run of the bench, 1.3 ms record, extracted
  core). The gain over one-period windows rose from 37.78 dB (window from 0) to 39.95 dB (window
  from 0.3 ms, the record's last), 0.064 dB in its last chopping-period step. Judged against the
  last window alone, the gain entered the 0.1 dB band at the window from 287 us. The script would
  have printed a settling time of 287 us, inside the 1000 us limit.
- **Cause.** The windows overlap by all but one chopping period, so the last few always lie near
  the last one, however fast the gain still moves.
- **Fix.** meas/startup_sig.py takes a settling time only when the windows stay in the band for
  at least 0.1 ms of window starts (--gain-hold). Either way it prints gain_dev_end_db, the
  largest deviation over that stretch. That run now prints no gain_settle_us and
  gain_dev_end_db = 1.04 dB. The bench's 1.2 ms record then decides a gain settling up to 0.1 ms.

## Noise

### 14. Noise estimate 30.4 nV/rtHz at fast_hot (attempt 1 of the noise row)
- **Seen.** Noise bench. The estimate read 30.41 nV/rtHz at fast_hot against 30 (typ 27.06,
  slow_cold 24.60). The OTA part alone is 28.8 nV/rtHz at fast_hot against its budget of
  20 nV/rtHz.
- **Cause.** gm1 falls at 85 C, while the sinks (gm/Id ~ 9 at 15 uA) add their thermal noise.
- **Fix.** The redesign of failures 21 to 26:
  - the pair at 12 uA a side (gm1 263-352 uS)
  - cascoded sinks and pair
  - loads of lower gds
  - larger quads

  The OTA part is then 21.7 nV/rtHz at fast_hot, and the estimate with the quads' direct terms
  27.2 nV/rtHz there (noise bench, schematic, make corners). The extracted figure is in README,
  Results.

## Noise margin

### 39. Noise estimate 31.2 nV/rtHz at ff / 85 C / 1.08 V with the quads' terms referred to the input (rows noise_margin, noise_lv)
- **Seen.** Noise bench, ff / 85 C / 1.08 V, extracted core. noise_nv read 28.47 nV/rtHz, of
  which the quads' part was 15.82 (each load node's direct term 10.33 at 1 Hz, g0 of the loads
  0.837 uS, gm1 260 uS). Referred to the amplifier's input, the quads' part is 1.29 times larger
  (design review table, R23). That gives 31.25 nV/rtHz against 27, the noise row's 30 less 10%.
  On the same reckoning fast_hot reads 29.41, typ 21.58 and slow_cold 18.54.
- **Cause.** gm1 from a 24 uA tail, quad_p's flicker noise at 32 um2 a device, and the loads'
  gds. The loads sit in the knee of weak inversion, where their gds rises steeply as Vsd falls.
  Their Vsd came from 2 uA in a 100 kOhm rppd, 0.175 V with fast passives.
- **Fix.**
  - tail 24 to 32 uA and sinks 15 to 19 uA (gm1 260 to 328 uS at ff / 85 C / 1.08 V, supply
    70.1 uA at typ against 62.8)
  - quad_p 16u/2u to 32u/2u
  - VCASP from a PMOS diode (failure 40)
  - drv_qp's pull-down made wider for the larger gates (failure 41)

  noise_nv in nV/rtHz, extracted core. The fixed design's figures come from the noise bench with
  the quads' terms referred through the circuit (quad_factor_ref 1.21-1.25 and quad_factor_dead
  1.067):

  | design | typ | slow_cold | fast_hot | ff / 85 C / 1.08 V |
  |---|---|---|---|---|
  | before, quads' part times 1.29 | 21.58 | 18.54 | 29.41 | 31.25 |
  | fixed | 19.18 | 16.88 | 23.60 | 25.09 |

- **Tried.** Noise bench before the merge, cells as schematics, ff / 85 C / 1.08 V, the quads'
  part times 1.29. noise_nv in nV/rtHz:

  | change | what it did | noise_nv | outcome |
  |---|---|---|---|
  | loads 64u/6u | g0 of the loads 0.746 uS against 0.837 (the knee, not channel-length modulation) | | dropped |
  | sinks 16u/8u, the master and its mirrors at 1.6u/8u | the sink still 14 uS at 0.25 V | 24.1 against 24.6 | not worth four times the area |
  | sink cascodes 48u/4u | g0 of the fold nodes 0.60 against 0.79 uS, but the sinks' current rose with their Vds, the load node moved 7 mV up its knee and g0 of the loads reached 1.09 uS | 26.4 | |
  | sinks 16u/4u (master 1.6u/4u) | g0 of the fold nodes 1.0 uS (the sinks' Vds fell to 0.17 V) | 25.3 | |
  | quad_p 16u/4u in place of 32u/2u | the same direct term with Cp 272 against 195 fF | | |

### 40. quad_p out of its 0.15 V at ff / 85 C / 1.32 V with slow passives (attempt 2 of 27, mended)
- **Seen.** As failure 27.
- **Cause.** quad_p's Vds is Vsg2 less the loads' Vsd, and Vsg2 is 0.35 V at ff / 85 C. The
  loads may therefore keep at most 0.20 V there, while failure 39 needs them well out of their
  knee with fast passives. A resistor can give both only if the passives do not move it.
- **Fix.** The VCASP replica's 100 kOhm rppd and 16u/2u diode became one 1.5u/2u PMOS diode from
  VDD at 2 uA. The load node sits a quad_p Vsg above VCASP. The loads' Vsd is then the diode's
  Vsg less a quad_p device's, set by transistors alone. loop_dm on the extracted core reads the
  loads' Vsd in V:

  | typ | slow_cold | fast_hot | ff / 85 C / 1.08 V | ff_rwcs |
  |---|---|---|---|---|
  | 0.168 | 0.154 | 0.181 | 0.178 | 0.185 |

  quad_p keeps 0.164 V at ff_rwcs. loop_dm, loop_cm and noise give values there: bw 20.5 kHz,
  pm_dm 91.1 deg, pm_cm 81.0 deg, noise_nv 21.39 nV/rtHz.
- **Tried** (noise bench, cells as schematics). A 1u diode left quad_p 0.120 V at ff_rwcs, and
  1.3u left 0.149 V. With 2u the loads had 0.150 V at ff / 85 C / 1.08 V and their g0 was
  1.66 uS.

### 41. drv_qp left a gap once quad_p's gates doubled (rows drv_qp_ov1, drv_qp_ov2, drv_qp_nogap, quad_p_gap)
- **Seen.** Core sign-off run with quad_p at 32u/2u, core_drv_q, extracted. With the old VCASP,
  drv_qp's overlap fell from 1.21 to 0.14 ns at fast_hot. With VCASP from its diode (0.621 /
  0.450 / 0.808 V against 0.547 / 0.347 / 0.764 V) both quad_p gates were off together for 1.6 to
  2.4 ns (overlap -1.61 ns at fast_hot, -2.39 ns at slow_cold, drv_qp_nogap 0.32).
- **Seen with the NMOS at 9u.** The gates overlapped 1.3 to 1.7 ns at mid-swing. Yet the load
  nodes rose 104.9 / 110.2 / 97.3 mV at each swap at typ / slow_cold / fast_hot (core_quad_gap,
  extracted), and 2 ns more overlap brought them to 52-53 mV (core_quad_skew). The incoming
  device still came on late.
- **Cause.** The output inverter's NMOS pulls the incoming gate down onto VCASP with only
  VDD - VCASP of Vgs (0.51 V at fast_hot). The incoming device carries the branch only once its
  gate has settled there (failure 37). Twice the gate charge and a VCASP 44 to 103 mV higher
  slowed that last part of the fall. VCASP is higher because the wider quad_p device has a lower
  Vsg.
- **Fix.** The NMOS from 3u to 15u, two 7.5 um fingers, in cell and layout, with its gate's via
  stack on the middle column. All extracted:

  | corner | drv_qp overlap (ns), core_drv_q | load node rise (mV), core_quad_gap |
  |---|---|---|
  | typ | 2.07 | 31.7 |
  | slow_cold | 2.42 | 28.7 |
  | fast_hot | 1.88 | 34.0 |

  drv_qp_nogap reads 0.94 to 0.96, and VCASP's ripple 18-19 mV a swap (core_drv_q, rails from
  the bias block).
- **Limit.** The quad_p_gap limit, derived as the bench says, is now 52 mV. With 2 to 6 ns more
  overlap the coupling reads at most 51.6 mV (fast_hot, 6 ns), and a 0.1 ns gap adds 1.3 mV over
  the load node's 232-241 fF. With 2 ns less overlap the load nodes rise 138 to 202 mV. With 1 ns
  less they rise 53.0 mV at fast_hot, where the drivers' own overlap is the shortest
  (core_quad_skew, extracted).
- **Tried** (schematic). 6u gave 0.66-0.73 ns of overlap, and 6u with a 12u PMOS 0.52 ns. The
  delay devices at L = 2.2 um with the 9u NMOS left the load nodes at 66-69 mV.

### 42. The supply bench's operating point did not converge
- **Seen.** Supply bench, typ, extracted core, with VCASP's diode (failure 40) and the VCMI
  replica at the new pair's density (50u/2u for 16 uA in 400u). The run stopped with "Transient
  op failed, timestep too small" after gmin and source stepping. Either change alone converged
  (70.1 and 70.2 uA).
- **Cause.** Not found. The held-phase decks (loop_dm, noise) found their operating point with
  the same cells. The transient deck, with the clock generator co-simulated, did not.
- **Fix.** The VCMI replica stays 70u/2u. The pair's Vsg sits ~13 mV above it (VCMI 0.614
  against 0.601 V at typ, loop_dm), and the tail keeps ~0.24 V. The supply bench converges at
  typ, slow_cold and fast_hot (70.1 / 68.3 / 72.1 uA).

## Measured size of a planned effect

### 15. Rfb shorted (design review R3)
- **Seen.** Gain bench at typ, schematic, with both Rfb replaced by shorts in a scratch copy of
  cnet (stage 2 then at W/L = 1). The gain read 39.885 dB against 40.003 dB with Rfb. The
  mismatched input and feedback time constants therefore cost 0.118 dB at typ, against an
  estimate of 0.1 dB. The gain at slow_cold, where Ron is largest, is in the results table.

## Layout

### 16. N+ tie under the NMOS row of chop_tg (LU.b, untied substrate)
- **Seen.** The first `signoff run signoff/sprquad_core.toml --only drc,lvs`. chop_tg failed LU.b
  in 7 places, at the NMOS and its dummies ("Max. space from any portion of N+Activ inside PWell
  to an pSD-PWell tie is 20.0 um"). It also failed LVS ("port vss lacks 4 sg13_lv_nmos body;
  unmatched nets of the layout: untied_substrate"), although a tie row ran 2.6 um above the
  NMOS.
- **Cause.** The tie row's type followed the kind of the devices beside it (`tie n` for the NMOS
  row). The row was therefore N+ Activ in the substrate with no pSD written, a diode on vss and
  not a tie.
- **Fix.** P+ (psd) beside the NMOS and N+ (nsd) in the well. LU.b and LVS then pass. The kit's
  DRC deck, as signoff runs it, does check LU.b on a drawn cell.

### 17. drv_ch's wire loads refused by LVS
- **Seen.** Same run. drv_ch failed LVS with "the schematic holds ideal elements, which can't be
  drawn: xcw_ph1, xcw_ph1_b, xcw_ph2, xcw_ph2_b". These are the 20 fF cparasitic estimates on the
  phase outputs.
- **Cause.** Those capacitors stand for the wires from drv_ch to both choppers. The wires belong
  to the assembly, not to the cell that is drawn.
- **Fix.** The four estimates moved unchanged to cells/sprquad.sp, on the same nets beside xdch,
  so the whole-amplifier decks simulate the same circuit. drv_ch.sp holds its 28 transistors
  only. The core_drv_ch bench adds the same 20 fF a net in front of its two chopper loads.

### 18. Fold-node wiring of the first drawn ota_in: 34 fF
- **Seen.** core_ota_in, extracted, first drawing. Every contact column covered the finger's full
  10 um. The fold trunks lay 2.5 um from the rows' edges with a 1 um tail trunk between them, and
  the fold straps 0.8 um off the axis. The fold node's Cp was 34 fF over the schematic's
  transistors (244.6 fF at typ), as the table below gives it. Added to the whole amplifier's
  schematic figure, that is about 346 fF of the indirect offset term's 350 fF, before the quads'
  own wiring. The schematic figure was 316.8 fF (noise bench, slow_cold), with the ota_in
  estimate that the drawing replaces. Magic put 44.8 fF of wiring on fa, 19.5 fF of it to sp and
  16.7 fF to tail.
- **Cause.** The drain columns' Metal1 ran beside the gate poly over the whole finger (fa to sp).
  Wiring also ran over the pair's well, which is the tail net (fa to tail):
  - the column Metal1
  - the 1 um tail trunk, 1.85 um from the fold trunk
  - the tail strap, 0.45 um beside the fold strap

  The junctions match the schematic (ad 1.9 um2 and pd 10.38 um a finger in both).
- **Fix.**
  - the pair's contact columns cover the middle 40% of each finger (0.6 uA a finger)
  - the fold trunks 3.2 um from the rows' edges
  - a 0.4 um tail trunk
  - the fold straps 1.6 um off the axis

  The wiring on fa is then 31.2 fF (9.7 to sp, 12.3 to tail). The fold node's Cp in fF
  (core_ota_in, extracted):

  | drawing | typ | slow_cold | fast_hot |
  |---|---|---|---|
  | first | 278.8 | 287.4 | 269.6 |
  | fixed | 264.0 | 272.7 | 254.9 |

- **Tried** on the same bench, with Cp at typ, a 0.4 um tail trunk and the straps still 0.8 um
  off the axis:

  | contact coverage | fold trunks at | Cp at typ (fF) |
  |---|---|---|
  | 60% | 2.5 um | 268.5 |
  | 40% | 3.2 um | 265.5 |
  | 30% | 3.6 um | 265.8 |
  | 20% | 4.2 um | 275.6 (the fold trunk then 0.35 um from the tail trunk) |

### 19. Pair dummies cut off by the shorter contact columns
- **Seen.** While we tried 40% contact coverage (failure 18), ota_in failed LVS. Its extraction
  held four small nets of its own, the gates of the pair's four dummies.
- **Cause.** A dummy's Metal1 joins its gate contact to its contact columns just inside the
  Activ's edge. With 40% coverage the columns stop 3 um short of it, so the dummies' gates
  floated.
- **Fix.** The dummies keep full contact columns, and only the twenty units of each row are
  trimmed. LVS matches again.

### 20. drv_qp's overlap below 1 ns at fast_hot (rows drv_qp_ov1, drv_qp_ov2)
- **Seen.** Core sign-off run, core_drv_q bench (drawn drv_qp driving its drawn quad_p, biased as
  in the amplifier at each corner, extracted). The overlap was 0.80 / 0.80 ns at fast_hot at the
  two swaps, against 1 to 3 ns. At typ it read 1.31 / 1.32 ns and at slow_cold 2.00 / 2.01 ns, and
  drv_qn read 1.35 to 1.63 ns. The same bench on the schematic gives 0.56 ns at fast_hot, and
  the whole circuit 0.52 ns (tov_p, gain bench, fast_hot, schematic). The miss is therefore the
  cell's, not the layout's, whose wiring adds delay.
- **Cause.** Since the headroom redesign VCASP is 0.764 V at fast_hot (loop_dm operating point).
  The output NMOS therefore pulls the incoming gate down to VCASP with 0.56 V of Vgs (0.65 V at
  typ), while the feedback delay of the starved inverters is at its shortest. The same block deck
  at fast_hot (schematic) gives 1.65 ns with VCASP at 0.547 V, and 1.48 ns with the delay devices
  at L = 2.0 um instead of 1.6 um. The cell's figure (1.58 ns at fast_hot) came from a block run
  before the redesign moved VCASP.
- **Fix.** The delay devices at L = 1.8 um, in cell and layout. core_drv_q (extracted) then reads
  1.21 / 1.22 ns at fast_hot and 2.54 / 2.58 ns at slow_cold. L = 2.0 um read 3.12 / 3.17 ns at
  slow_cold, over the 3 ns bound.

## Measurement

### 43. A phase margin read one turn high (loop_cm)
- **Seen.** loop_cm at the crossing ff / 85 C / 1.08 V (corners/sprquad_x.toml, extracted core)
  printed pm_deg = 432.5, where the loop's margin is 72.5 deg.
- **Cause.** cph unwraps the phase from the sweep's first point, so the phase at the crossover
  can end a whole turn away. 180 + phase then reads 360 deg high.
- **Fix.** loop_cm and loop_dm wrap 180 + phase into (-180, 180] before printing pm_deg. The same
  crossing then reads 72.49 deg (make corners at d2ace1e).

## Run cost

### 28. The whole sign-off run on the extracted core: ~50 minutes on 8 cores
- **Seen.** A clean-clone .ci/run with the seven drawn blocks extracted, stopped early. An offset
  run took 114-120 s against 34 s on the schematic, and the gain run 417 s. The whole run would
  have taken about 25,000 CPU-s, ~52 min on 8 cores, against 25.
- **Cause.** signoff's extraction writes one kit transistor a finger (ota_in 158 against the
  schematic's 12, the whole amplifier 373 against 139). Device evaluation is most of a
  transient's time (design review table, R22).
- **Fix.** make merged (tools/merge_fingers.py, with tests) merges each block's parallel fingers
  into multi-finger transistors. w is summed, ng is the count, and each terminal's junction area
  and perimeter are summed. signoff/sprquad.toml simulates that netlist (the cells' `extracted`
  key). An offset run then takes 35 s, with -5.5 / 5.2 uV for samples 1 and 2 at typ.
- **Note.** The fold node's Cp reads 155 fF with merged fingers against 170 fF with one device a
  finger (noise bench, typ). The junction model splits a multi-finger device's perimeter into
  gate and isolation edges differently. Both lie far inside the 350 fF of the offset budget.
- **Result.** The clean-clone .ci/run then took 1502 s on 8 cores. The spec check took 1236 s,
  about 9,500 CPU-s of runs, and the faults 182 s, with the planted fault's gain run alone at the
  end. With the model bench, the logic bench and the flow added, .ci/run took 1447 s with these
  changes:
  - the planted drv_qn fault judged on the short cmfb_rail bench
  - the model's transistor comparison on 0.6 ms of the gain deck (146 s to 98 s a run)
  - the two configurations and the tests side by side

### 44. CI over its 25 minutes by a few seconds
- **Seen.** Clean-clone .ci/run on 8 cores, with the same benches each time:

  | commit | .ci/run (s) |
  |---|---|
  | d2ace1e | 1420 |
  | 3414a15 | 1444 |
  | 1943cd1 | 1506 |

  signoff's spec check of signoff/sprquad.toml took 1312 to 1400 s of it, and its faults check
  86 to 93 s.
- **Cause.** The start-up bench with a signal (six runs of 1.2 ms) and the full-scale row (three
  gain runs at 7.5 mV) add about 1,200 core-seconds. signoff starts them after the locked rows'
  runs. With them last, the spec check of the make test run took 1424 s.
- **Fix so far.** Those rows come first among the project's rows, and the next run's spec check
  took 1344 s. The startup bench's record went from 0.8 to 0.1 ms. No locked bench was
  shortened.
- **Still open** (signoff/pending, ci_time). The fast start will shorten the start-up record.

## Clock generator flow

### 35. The flow raced on its own targets inside CI (bench clkgen_flow)
- **Seen.** Clean-clone .ci/run at efa0381. clkgen_flow gave no value. The stock flow stopped
  with "No rule to make target .../2_1_floorplan.sdc", where `signoff sim` alone had routed it.
- **Cause.** make test runs the sign-off beside the tests under `make -j3`. The flow's make,
  started by the bench, inherited MAKEFLAGS and the jobserver and ran the stock Makefile's steps
  in parallel, which it does not support.
- **Fix.** flow/clkgen.sh unsets MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEFILES before the flow.
  Under a parent `make -j3` the bench then gave the same figures (92.59 ns, 0.144 ns, 0), and the
  next clean-clone run passed.

### 31. The stock flow's DRC step: 14 items on the routed clock generator, all of them density
- **Seen.** flow/clkgen.sh (ORFS make finish and make drc, ihp-sg13g2, the platform's
  sg13g2_minimal deck) on a 100 um core without metal fill gave 14 items. There was one for each
  of the global density rules of Activ, Metal1 to Metal5, TopMetal1 and TopMetal2, and one for
  each of the 800 um window coverage rules of Activ and Metal1 to Metal5. There was no width,
  space or enclosure item.
- **Seen with fill.** With the flow's own metal fill (USE_FILL = 1, the platform's fill.json)
  12 items stayed. The fill lifts the TopMetals above 25% but leaves Metal2 to Metal5 at 18-21%
  and Metal1 at 8.6%, because its 2 x 5 um fills don't fit between the rails. The kit's
  filler.py (KLayout, batch) added nothing to the flow's GDS.
- **Cause.** These rules judge the whole chip after its fill, with a 35% minimum of each metal
  and of Activ and windows of 800 x 800 um. A lone block of 100 um, mostly rows of fill cells,
  can't meet them.
- **Fix.** tools/flow_figures.py counts every other item of the deck and lists these apart
  (build/flow/figures.log, drc_chip_density_items). It lists 13 on the 60 um core, with
  GatPoly's. The flow keeps USE_FILL = 1.

### 32. A 40 um core: the platform's power grid stops the flow
- **Seen.** flow/clkgen.sh with DIE_AREA 0 0 80 80 and CORE_AREA 20 20 60 60 stopped with
  PDN-0185, insufficient width (39.84 um) for the TopMetal1 straps.
- **Cause.** The straps need 40 um with the 13.6 um offset.
- **Fix.** A 60 um core in a 100 um die, with 23% of the core used (778 um2 of cells).

## Fast start and bench repairs

### 45. The planted fast-start fault gave no figure, so it was not caught
- **Seen.** With sreset's second resistor on sp (tests/faults/sreset_wrong_node.patch, startup_sig
  at typ, 2 samples, extracted core) sn was still 176 mV below VCMI at the record's end. The rows
  fast_start_gain and fast_start_sum printed no value in either run.
- **Cause.** A settling that the record can't decide gives no figure, and signoff counts a row
  without a value as an error, not as a row gone from pass to fail.
- **Fix.** meas/startup_sig.py prints settled (1 when both the gain and the summing nodes settle
  inside what the record decides), and the row fast_start_settled (>= 1) is the fault's target.
  The faults check caught it in the clean-clone runs at c9d5b91 and 33de14f.

### 46. The gap rows' limits lie below the real rails' coupling
- **Seen.** core_quad_skew on the bias block's rails (extracted, three corners) read up to
  90.8 mV of fold-node dip (typ) and 69.2 mV of load-node rise (fast_hot) with 6 ns more overlap
  than the drawn drivers, against the limits 87 and 52 mV.
- **Cause.** The limits were derived on ideal VCASN and VCASP, which don't bump at the swaps.
- **Fix.** None to the limits, since a limit is never eased: derived again on the real rails they
  would be 94 and 70 mV. The drawn drivers meet 87 and 52 mV (71.6 / 76.2 / 64.4 and 49.9 / 47.3 /
  51.7 mV, core run at c9d5b91), quad_p_gap by 0.3 mV at fast_hot. A 2 ns gap reads 297-384 and
  167-212 mV. A change to the drivers, the quads or the bias block must be checked against that
  0.3 mV.

### 47. The supply-rejection fit read 7-23 dB low from 0.1 ms
- **Seen.** The fit of the 1 kHz output (tone, offset, slope) over 0.4 ms from 0.1 ms read psrr
  7 to 23 dB below the whole-period read on the same runs (psrr benches at typ, extracted core).
- **Cause.** The output still settles after RS falls at 61 us, and the slope term can't follow
  that curve.
- **Fix.** The fit takes the last 0.4 ms of a 0.6 ms record, from 0.2 ms. It then read within
  1.1 dB of the whole-period read at typ, samples 1 and 2 (psrr_lf 113.2 / 116.6 against
  112.1 / 116.1 dB, psrr_chop 85.82 / 85.10 against 85.80 / 85.57 dB).

### 48. The ota_in bench's load copy set the Vsd but not the current
- **Seen.** core_ota_in with a copy of the VCASP diode and a quad_p device setting the load nodes
  read ota_g0_load 11 / 17 / 17% off the amplifier's load-node conductance at typ / slow_cold /
  fast_hot (noise bench).
- **Cause.** In weak inversion near the knee the load's gds follows its current steeply, and the
  copy's loads carried the replica's current, not what the CMFB gives them.
- **Fix.** vctl comes from a diode-connected load copy behind an on quad_p device, fed the fold
  sources' mean current. ota_g0_load then reads 0.612 / 0.681 / 0.673 uS against the noise
  bench's 0.612 / 0.680 / 0.679 uS.
