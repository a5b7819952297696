# Operating points

These nodes decide whether the quads stay in saturation and how much of their Vos and noise
reaches the output. We give them at the three corners of the locked file and at the crossings of
`make corners` (corners/sprquad_x.toml):

| crossing | process | temperature | VDD | passives |
|---|---|---|---|---|
| ff_hot_lv | ff | 85 C | 1.08 V | fast |
| ss_rbcs | ss | -20 C | 1.08 V | fast |
| ff_rwcs | ff | 85 C | 1.32 V | slow |

The figures are those printed by `signoff sim corners/sprquad_x.toml loop_dm` (the held-phase
operating point through the DC-only path, run.log) and `noise` (post.log) at each corner. They were
run on the extracted core (ota_in, the quads and their drivers extracted, cnet, stage2, cmfb and
bias schematic), without mismatch, at the design of Design failures 39 to 42 with Cc = 20 pF. The
noise table's noise_nv and quads columns were run again with the quads' terms summed per node,
still with Cc = 20 pF. Cc = 27 pF (a capacitor) and sreset (switches open) leave the DC operating
point as it was by construction, and the whole sign-off run at c9d5b91 read noise 19.68 / 17.28 /
24.33 nV/rtHz and noise_lv 25.95 nV/rtHz with them. The offset, psrr and start-up rows were not run
at the crossings for this note.

## Node voltages (V)

| corner | VDD | fold fa | sink Vds | pair Vsd | O1 | load la | quad_n Vds | quad_p Vds | VCASN | VCASP | output CM | VDD/2 | VCMI (sp) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1.2 | 0.458 | 0.229 | 0.178 | 0.766 | 1.032 | 0.308 | 0.266 | 0.719 | 0.621 | 0.598 | 0.600 | 0.614 |
| slow_cold | 1.08 | 0.413 | 0.221 | 0.172 | 0.577 | 0.926 | 0.164 | 0.349 | 0.745 | 0.450 | 0.542 | 0.540 | 0.407 |
| fast_hot | 1.32 | 0.503 | 0.243 | 0.176 | 0.970 | 1.139 | 0.468 | 0.169 | 0.686 | 0.808 | 0.658 | 0.660 | 0.842 |
| ff_hot_lv | 1.08 | 0.414 | 0.239 | 0.167 | 0.731 | 0.902 | 0.317 | 0.171 | 0.596 | 0.569 | 0.544 | 0.540 | 0.610 |
| ss_rbcs | 1.08 | 0.403 | 0.206 | 0.151 | 0.577 | 0.929 | 0.173 | 0.352 | 0.736 | 0.451 | 0.546 | 0.540 | 0.453 |
| ff_rwcs | 1.32 | 0.515 | 0.258 | 0.207 | 0.970 | 1.135 | 0.456 | 0.164 | 0.696 | 0.807 | 0.651 | 0.660 | 0.791 |

- Every quad keeps at least 0.15 V of Vds (the check of benches/oppoint.inc) at every corner and
  crossing. The least is quad_p's 0.164 V at ff_rwcs.
- The loads' Vsd is the difference of two PMOS Vsg (VCASP from a diode), 0.15 to 0.19 V whatever
  the passives. A 100 kOhm rppd in its place gave 0.222 V with slow passives and left quad_p
  0.129 V there (Design failures, 27 and 40).
- The fold nodes sit at 0.40 to 0.52 V (the VCASN replica on a supply divider). The sinks keep
  0.21 to 0.26 V of Vds under their cascodes, and the pair 0.15 to 0.21 V of Vsd under its own.
- The output common mode lies within 9 mV of VDD/2 (0.54 to 0.66 V) at every corner and crossing.

## Conductances, capacitances and the quads' offset terms

g0 is each switched node's conductance besides its quad: the cascoded pair and the cascoded sink
on a fold node, the load on a load node. It is measured on a replica ota_in at the amplifier's
operating point (noise bench). Cp is Im(Y)/w at 100 MHz.

The offset terms use the quad pairs' Vos at 3 sigma, 3 sqrt(2) A_VT / sqrt(W L), which is 2.9 mV
for quad_n and 1.2 mV for quad_p:
- direct term g0 Vos / (2 gm1), budget 6 uV a node;
- indirect term 2 f_chop Cp Vos / gm1, budget 2.1 uV a node.

Both are referred to the amplifier's input as the noise bench refers the quads' noise
(quad_factor_ref 1.21-1.26 times quad_factor_dead 1.067). At each switched node both terms come
from the same pair's Vos and reach the output with one sign, so a node's two terms add linearly,
(g0 / 2 + 2 f_chop Cp) Vos / gm1. The four nodes' pairs are independent and add in power. Without
mismatch fb and lb equal fa and la.

| corner | gm1 (uS) | g0 fa (uS) | g0 la (uS) | Cp fa (fF) | Cp la (fF) | direct fa / la (uV) | indirect fa / la (uV) | quads, nodes in power (uV) |
|---|---|---|---|---|---|---|---|---|
| typ | 388 | 0.358 | 0.612 | 153 | 241 | 1.75 / 1.24 | 0.30 / 0.20 | 3.54 |
| slow_cold | 442 | 0.264 | 0.680 | 157 | 245 | 1.12 / 1.20 | 0.27 / 0.17 | 2.76 |
| fast_hot | 332 | 0.522 | 0.679 | 150 | 238 | 3.04 / 1.63 | 0.35 / 0.23 | 5.47 |
| ff_hot_lv | 328 | 0.787 | 0.749 | 164 | 243 | 4.64 / 1.83 | 0.39 / 0.24 | 7.69 |
| ss_rbcs | 433 | 0.338 | 0.780 | 155 | 247 | 1.52 / 1.45 | 0.28 / 0.18 | 3.43 |
| ff_rwcs | 341 | 0.394 | 0.542 | 151 | 234 | 2.15 / 1.23 | 0.33 / 0.21 | 4.06 |

The last column is worked by hand from the table's own direct and indirect figures,
sqrt(2 (direct fa + indirect fa)^2 + 2 (direct la + indirect la)^2). The noise bench, run again
at every corner with this sum (extracted core), prints the same offset_quads_uv within 0.01 uV.

- The fold nodes' g0 is the cascoded sink's (19 uA). At ff_hot_lv the sink cascode shows 11 uS
  of gds at 0.22 V of Vds and the sink 16 uS at 0.24 V (the noise bench's operating point,
  schematic cells), so g0 = 11 x 16 / 256 uS = 0.70 uS. The pair's cascoded branch adds about
  0.01 uS.
- The load nodes' g0 is the load's gds in the knee of weak inversion, which falls steeply with
  Vsd at 85 C: 0.75 uS at 0.178 V (ff_hot_lv), 0.54 uS at 0.185 V (ff_rwcs).

Other terms of the offset budget (3 sigma, typ):

| term | estimate | budget | source |
|---|---|---|---|
| overlap, I_q (gm_q / I_q) Vos 2 t_ov f_chop / gm1 | 0.16 uV | 2 uV | hand calculation: I_q 3 uA, gm_q / I_q about 25 /V, Vos 2.9 mV, t_ov 1.43 ns (core_drv_q, drv_qn extracted), gm1 386 uS |
| clock coupling into the summing nodes, 1.2 V dC / 20 pF | 0.004 uV | 3 uV | dC = 7e-5 fF, the largest difference of a phase line's couplings to CH_IN's two Cin-side terminals (core_chop_tg, extracted) |
| input and feedback choppers, stage 2, CMFB, ripple asymmetry | below 1.1 uV each | | not separated; offset bench at typ with mismatch in one group of blocks at a time, before the pair cascodes (Design failures, 26) |

The planted-capacitor runs of the design review table (R26) read 30 uV a fF, half of what the
coupling formula gives, so the formula is the larger estimate.

Measured with every term together, the offset row reads 2.88 / 2.28 / 4.53 uV (whole sign-off run at
ac1625b, 30 samples a corner; 3.15 / 2.50 / 4.87 uV at d2ace1e, before the fast start and Cc = 27 pF).
Five samples a corner of the offset bench on the extracted core, with drv_qp's 15u pull-down, gave
mean +- 3 sigma from -3.74 to 2.59 uV at typ, -2.98 to 2.08 uV at slow_cold and -5.76 to 4.05 uV
at fast_hot.

## Noise estimate

The noise bench's estimate, noise_nv in nV/rtHz, is the .noise at f_chop plus the quads' terms.
The bench refers those terms to the amplifier's input through the circuit
(quad_factor_ref, the injected current's transfer against the input's, times gm1) and through the
dead time (quad_factor_dead, 1.067). As with the offset, a node's direct and indirect terms add
linearly and the four nodes add in power. The runs are those of the tables above, with the noise
bench run again for this sum. Its other figures did not change.

| corner | at f_chop | OTA at f_chop | quad_factor_ref | direct fa / la at 1 Hz | quads | noise_nv |
|---|---|---|---|---|---|---|
| typ | 17.90 | 16.33 | 1.228 | 2.19 / 4.29 | 7.91 | 19.57 |
| slow_cold | 15.82 | 14.17 | 1.212 | 1.29 / 3.90 | 6.70 | 17.18 |
| fast_hot | 21.17 | 19.24 | 1.248 | 4.14 / 6.02 | 11.70 | 24.19 |
| ff_hot_lv | 21.35 | 19.39 | 1.252 | 6.34 / 6.74 | 14.50 | 25.81 |
| ss_rbcs | 16.67 | 14.79 | 1.256 | 1.74 / 4.72 | 8.06 | 18.52 |
| ff_rwcs | 19.95 | 18.36 | 1.206 | 2.94 / 4.52 | 8.90 | 21.84 |

At f_chop the input pair's thermal noise is the largest part (10.5 nV/rtHz a device at
ff_hot_lv), then the sinks (5.1 thermal and 4.3 flicker a device) and the loads (4.3 thermal).
The bridge and Rb add 8.4 nV/rtHz together. At ff_hot_lv the quads' part comes from the fold and
load nodes' direct terms alike (6.3 and 6.7 nV/rtHz a node at 1 Hz).
