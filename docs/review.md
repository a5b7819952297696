# Review table

The project's answer to each finding of the plan's design review ("sprquad plan: design
review", R1 to R11) and to the cases of a second review of the plan (R12, R13): the test or
run that shows it, and its result so far. All runs are schematic (no layout yet); "CI" and
"whole sign-off run" mean `signoff run signoff/sprquad.toml` as .ci/run makes it, at the three
corners of the locked file.

| id | finding | test or run that shows it | result so far |
|---|---|---|---|
| R1 | a one-clock quad overlap leaves the quads' mismatch unchopped | clkgen changes q1/q2 in the middle of the chopper dead time (rtl/clkgen.sv); drv_qn/drv_qp make the overlap at the gates (cross-coupled NOR pair, delayed feedback); the gain bench prints the overlap t_ov and the gap of both quads at every transition of its window (meas/gain.py), at every corner in CI; offset row | t_ov 1.55 / 1.59 ns (quad_n / quad_p) at typ, 1.75 / 1.82 ns at slow_cold, 1.45 / 1.52 ns at fast_hot, gap 0 at every transition of the window (whole sign-off run); the first drivers gave 0.90 / 0.56 ns (Design failures, 12); offset row open (R12) |
| R2 | quad driver polarity wrong for QUAD_N | drv_qn non-inverting onto VSS..VCASN (NMOS pull-up from VCASN), drv_qp inverting onto VCASP..VDD; same t_ov/gap figures; row func_typ; planted fault tests/faults/drv_qn_inverting.patch (drv_qn built inverting) must fail func_typ | func_typ met at typ (40.00 dB, phase -2.7 deg, not 180); the planted fault fails func_typ (faults check passed in the whole sign-off run) |
| R3 | the input time constant makes a gain error | Rfb (rppd, 106 kOhm) in series with each Cfb so Rfb Cfb = (1 k + Ron) Cin at typ; CH_IN Wn = 40u (Ron 861 Ohm at VDD/2, slow_cold); gain row at slow_cold (CI); a gain run with Rfb shorted (Design failures) | gain 40.00 dB at typ, 39.98 at slow_cold, 39.95 at fast_hot; with Rfb shorted 39.885 dB at typ against 40.003 dB: the effect is 0.12 dB (Design failures, 15) |
| R4 | Ron and the sinks missing from the noise budget | the noise bench prints each part (bridge, CH_IN, Rb, OTA, stage 2, CMFB, bias, CH_FB, Rfb, and each quad node's indirect term from its measured Cp) at every corner in CI | typ: bridge 5.8, CH_IN 1.5, Rb 3.7, OTA 25.8, stage 2 2.7 nV/rtHz at f_chop; quads' indirect terms 0.47 (fold) and 0.51 (load) nV/rtHz at 1 Hz (Cp 84 and 35 fF); estimate 27.1 nV/rtHz at typ, 24.6 at slow_cold, 30.4 at fast_hot against 30: open at fast_hot (Design failures, 14); the OTA is over its 20 nV budget at every corner |
| R5 | the Rb window can't hold over rhigh's corners | Rb = 15 MOhm rhigh (cnet); noise row at fast_hot; startup row at slow_cold with the summing nodes printed | startup settles in 15-17 us at every corner; summing nodes at 0.587 V (VCMI 0.592 V) after 1.5 ms at typ; noise at fast_hot: see R4 |
| R6 | CM loop phase margin lost to the Miller zero | Rz (rppd, 16 kOhm ~ 1/gm2) in series with each Cc; pm_cm row at every corner (loop_cm: loop gain from two injections, without breaking the loop) | pm_cm 89.6 deg at typ, 73.8 at fast_hot, 102.6 at slow_cold (Rz 36 kOhm, 1.3 / gm2; 16 kOhm gave 40 deg at fast_hot with the final stage 2: Design failures, 11) |
| R7 | quads leave saturation at fast_hot | O1 (the stage-2 device's Vgs) raised by that device at W/L = 0.5; VCASN from an NMOS diode in bias; operating-point table (Operating points); gain row | quad_n Vds 0.249 V at typ, 0.325 at slow_cold, 0.164 at fast_hot, 0.168 at ff / 85 C / 1.08 V; quad_p >= 0.425 V (Operating points); the first stage 2 left quad_n 0.084 V at fast_hot (Design failures, 10) |
| R8 | held phase not guaranteed at the operating point | clkgen forces c1 = q1 = 1, c2 = q2 = 0 while RST_N is low, asynchronously; the fixture repeats that gate in the event domain, since d_cosim holds its outputs at 0 through the operating point; loop_dm, loop_cm and noise tie the phase (benches/hold.inc), print the held levels and stop unless 1, 0, 1, 0 (benches/oppoint.inc); the logic's reset test from time zero (Verilator and Icarus) | held levels 1, 0, 1, 0 at typ in all three benches; the logic's reset test: not built yet (pending) |
| R9 | held-phase operating point rails | DC-only bench path (benches/dcpath.inc): 1 GH from VCMI + (opposite output - own output)/2 to each summing node, so neither common mode moves (the first form, from each output through VCMI - VCMO, latched the CM: Design failures, 6); loop_dm, loop_cm and noise print the operating point and stop if a quad has less than 0.1 V of Vds | typ: outputs at 0.605 V, O1 0.461 V, fold 0.212 V, load 1.022 V; every corner in Operating points. The psrr benches keep the path through their transients, which cancels the offset ripple there (pending: psrr_with_ripple) |
| R10 | CI run cost not computed | CLK in the event domain (d_osc), the logic in d_cosim; every transient limited to 50 ns steps (Design failures, 3); .ci/run prints its wall time; bench headers record points and wall time | see the bench headers; the clean-clone .ci/run took 2439 s on 8 cores (about four times that on 2 cores) |
| R11 | psrr_chop read at the wrong frequency | psrr_chop reads the 1 kHz alias of the 101 kHz tone over whole periods of 1 kHz and f_chop (meas/psrr.py); a test case with the tone at f_chop + 1.5 kHz read at 1.5 kHz (tests/test_meas.py, synthetic record) | the script's test case passes; a bench run at 101.5 kHz: not run yet |
| R12 | (second review, case 1) the quads' Vos on the fold nodes' output conductance, g0 Vos / (2 gm1), is the largest offset term | offset row (30 mismatch samples at each corner, CI); the operating point's gds at the fold nodes | holds for this first cut: g0 = 11.3 uS (sink gds 10.5 uS at Vds 0.21 V) against gm1 252 uS gives 45 uV (1 sigma) a fold node; the offset row reads about 190-250 uV (|mean| + 3 sigma) at the three corners (Design failures, 1): still open, in signoff/pending |
| R13 | (second review, case 2) clock coupling into the summing nodes becomes offset, and no row measures offset on the layout | the offset bench on the extracted core at every corner, its systematic offset added to the schematic's mean + 3 sigma; a budget for the clock-to-SP/SN capacitance imbalance (about 0.1 fF) | not built yet: the core is not drawn; in signoff/pending as a part not built |
