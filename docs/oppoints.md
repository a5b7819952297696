# Operating points

The nodes that decide whether the quads stay in saturation and how much of their Vos and noise
reaches the output (sprquad architecture, "Operating points" and "Budgets"; design review R7,
R12, R14), at the three corners of the locked file and at the crossings of `make corners`
(corners/sprquad_x.toml: ff_hot_lv = ff / 85 C / 1.08 V with fast passives, ss_rbcs = ss /
-20 C / 1.08 V with fast passives, ff_rwcs = ff / 85 C / 1.32 V with slow passives).
Run: make corners' amplifier run (build/corners/amplifier), the loop_dm bench's operating point
(held phase, DC-only path) and the noise bench's measurements, schematic, no mismatch. The same
benches on the extracted core are in the last whole sign-off run (README, Results). The tables
are the figures printed by those runs (loop_dm's run.log, noise's post.log), copied from them.

## Node voltages (V)

| corner | VDD | fold fa | sink Vds | pair Vsd | O1 | load la | quad_n Vds | quad_p Vds | VCASN | VCASP | output CM | VDD/2 | VCMI (sp) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1.2 | 0.455 | 0.240 | 0.168 | 0.766 | 1.003 | 0.310 | 0.237 | 0.719 | 0.547 | 0.604 | 0.600 | 0.614 |
| slow_cold | 1.08 | 0.410 | 0.231 | 0.165 | 0.577 | 0.869 | 0.166 | 0.292 | 0.744 | 0.347 | 0.547 | 0.540 | 0.408 |
| fast_hot | 1.32 | 0.500 | 0.256 | 0.164 | 0.970 | 1.140 | 0.470 | 0.170 | 0.686 | 0.764 | 0.663 | 0.660 | 0.842 |
| ff_hot_lv | 1.08 | 0.412 | 0.252 | 0.156 | 0.731 | 0.903 | 0.319 | 0.172 | 0.596 | 0.525 | 0.548 | 0.540 | 0.611 |
| ss_rbcs | 1.08 | 0.401 | 0.216 | 0.143 | 0.577 | 0.908 | 0.175 | 0.332 | 0.736 | 0.391 | 0.551 | 0.540 | 0.453 |
| ff_rwcs | 1.32 | 0.511 | 0.271 | 0.195 | 0.970 | 1.099 | 0.460 | 0.129 | 0.696 | 0.716 | 0.658 | 0.660 | 0.791 |

- Every quad keeps >= 0.15 V of Vds (the check of benches/oppoint.inc) except quad_p at
  ff_rwcs, 0.129 V: the loads' Vsd comes from a resistor and is largest with slow passives, while
  O1 = VDD - Vsg2 is highest with fast, hot PMOS (Design failures, 27; signoff/pending).
- The fold nodes sit at 0.40 to 0.51 V (the VCASN replica on a supply divider), the sinks at
  0.22 to 0.27 V of Vds under their cascodes, the pair at 0.14 to 0.20 V of Vsd under its
  cascodes.
- The output common mode lies within 8 mV of VDD/2 (0.54 to 0.66 V) at every corner and crossing.

## Conductances, capacitances and the quads' offset terms

g0: each switched node's conductance besides its quad (fold node: the cascoded pair and the
cascoded sink; load node: the load), measured on a replica ota_in at the amplifier's operating
point (noise bench). Cp: Im(Y)/w at 100 MHz. The offset terms are the architecture's budget lines
with the quad pairs' Vos at 3 sigma (3 sqrt(2) A_VT / sqrt(W L): quad_n 2.9 mV, quad_p 1.6 mV):
direct g0 Vos / (2 gm1) (budget <= 6 uV a node), indirect 2 f_chop Cp Vos / gm1 (budget <= 2.1 uV
a node); fb and lb equal fa and la here (no mismatch).

| corner | gm1 (uS) | g0 fa (uS) | g0 la (uS) | Cp fa (fF) | Cp la (fF) | direct fa / la (uV) | indirect fa / la (uV) | quads, RSS of the 8 (uV) |
|---|---|---|---|---|---|---|---|---|
| typ | 308 | 0.234 | 0.457 | 160 | 145 | 1.10 / 1.19 | 0.30 / 0.15 | 2.34 |
| slow_cold | 352 | 0.187 | 0.426 | 165 | 150 | 0.77 / 0.97 | 0.27 / 0.14 | 1.80 |
| fast_hot | 263 | 0.333 | 0.763 | 157 | 140 | 1.84 / 2.32 | 0.35 / 0.17 | 4.22 |
| ff_hot_lv | 260 | 0.549 | 0.835 | 172 | 146 | 3.07 / 2.57 | 0.38 / 0.18 | 5.69 |
| ss_rbcs | 346 | 0.225 | 0.630 | 162 | 143 | 0.94 / 1.46 | 0.27 / 0.13 | 2.49 |
| ff_rwcs | no value: the operating-point check voided the noise run (quad_p Vds 0.129 V) | | | | | | | |

Other lines of the offset budget (3 sigma, typ):
- overlap term I_q (gm_q / I_q) Vos 2 t_ov f_chop / gm1 (budget <= 2 uV): with I_q 3 uA,
  gm_q / I_q ~25 /V (weak inversion), Vos 2.9 mV, the gates' overlap t_ov 1.43 ns (core_drv_q,
  drv_qn, extracted) and gm1 308 uS: 0.2 uV (hand calculation from those figures).
- clock coupling into the summing nodes (design review R13; budget <= 3 uV): 1.2 V dC / 20 pF with
  dC, the largest difference between a phase line's couplings to CH_IN's two Cin-side terminals,
  7e-5 fF (core_chop_tg, extracted): 0.004 uV.
- input and feedback choppers, stage 2, CMFB and ripple asymmetry: not separated; with mismatch
  in one group of blocks at a time (offset bench, typ, before the pair cascodes; Design failures,
  26) each group other than quad_n read below 1.1 uV.
- measured, all together: the offset row, 30 mismatch samples a corner (README, Results).
