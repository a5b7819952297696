* stage2: class-A Miller second stage, one side per output
.subckt stage2 o1p o1n outp outn vbn2 vdd vss
* Common source, 5 uA, PMOS: O1 = VDD - Vsg2 follows the supply
* At 1.08 V O1 then sits low enough for the fold node (>= 0.40 V) and quad_n (>= 0.15 V) below
* it, and at every corner far enough below the load node (quad_p >= 0.15 V, loads ~0.2 V).
* Vsg2 must lie between 0.35 V (ff, 85 C) and 0.52 V (ss, -20 C), a 0.14 V spread that this
* device's own Vsg takes.
* An NMOS stage puts O1 at its Vgs, highest where VDD is lowest
* 12u/1u (2 x 6 um): Vsg2 ~0.44 / 0.50 / 0.36 V at typ / slow_cold / ff, 85 C
* gm2 ~82 uS at typ (loop_dm op)
* Single-device runs, 8u/1u: 0.459 / 0.523 / 0.381 V; 16u/1u: 0.418 / 0.485 / 0.335 V
xm_cs_p  outp o1p vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xm_cs_n  outn o1n vdd vdd sg13_lv_pmos w=12u l=1u ng=2
* Sinks, 5 uA: 2.5x the bias master; L = 4u for output resistance
xm_ld_p  outp vbn2 vss vss sg13_lv_nmos w=2u l=4u
xm_ld_n  outn vbn2 vss vss sg13_lv_nmos w=2u l=4u
* Cc = 27 pF (134.2 um square), top plate on the output
* GBW = gm1 / (2 pi Cc) ~2.3 MHz with gm1 ~390 uS
* Held-phase bandwidth 15.3-22.6 kHz over the corners and crossings, at most f_chop / 4 so that
* the chopped loop stays linear (loop_dm, extracted core)
* 27 pF rather than 25: ss_rbcs (slow MOS, fast passives) reads 24.4 kHz with 25 pF
xc_c_p   outp zp cap_cmim w=134.2u l=134.2u
xc_c_n   outn zn cap_cmim w=134.2u l=134.2u
* Rz ~15k rppd (58 sq of 2 um), ~1.2 / gm2 at typ: RHP zero moved into the LHP, ~2 MHz, below
* p2 (~5 MHz, gm2 over the ~2.4 pF on each output, estimated)
* At fast_hot Rz (13.6k) is about 1 / gm2 (72 uS), so the zero sits ~20 MHz out in the RHP, far
* above both loops' crossings (below 0.25 MHz, loop_dm and loop_cm)
xr_z_p   zp o1p vss rppd w=2u l=116u
xr_z_n   zn o1n vss rppd w=2u l=116u
* Wire loads, estimated: the outputs run ~200 um to the ADC and the feedback chopper
xcw_op outp vss cparasitic c=20f
xcw_on outn vss cparasitic c=20f
xcw_1p o1p vss cparasitic c=5f
xcw_1n o1n vss cparasitic c=5f
.ends stage2
