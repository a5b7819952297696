* stage2: class-A Miller second stage, one side per output
.subckt stage2 o1p o1n outp outn vbn2 vdd vss
* Common source, 5 uA, PMOS: O1 = VDD - Vsg2 follows the supply
* At 1.08 V O1 then sits low enough for the fold node (>= 0.40 V) and quad_n (>= 0.15 V) below
* it, and at every corner far enough below the load node (quad_p >= 0.15 V, loads ~0.2 V).
* Vsg2 must lie between 0.35 V (ff, 85 C) and 0.52 V (ss, -20 C), a 0.14 V spread that this
* device's own Vsg takes.
* An NMOS stage puts O1 at its Vgs, highest where VDD is lowest
* 12u/1u (2 x 6 um): Vsg2 ~0.44 / 0.50 / 0.36 V at typ / slow_cold / ff, 85 C; gm2 ~90 uS
* Single-device runs, 8u/1u: 0.459 / 0.523 / 0.381 V; 16u/1u: 0.418 / 0.485 / 0.335 V
xm_cs_p  outp o1p vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xm_cs_n  outn o1n vdd vdd sg13_lv_pmos w=12u l=1u ng=2
* Sinks, 5 uA: 2.5x the bias master; L = 4u for output resistance
xm_ld_p  outp vbn2 vss vss sg13_lv_nmos w=2u l=4u
xm_ld_n  outn vbn2 vss vss sg13_lv_nmos w=2u l=4u
* Cc = 20 pF (115.5 um square), top plate on the output
* GBW = gm1 / (2 pi Cc) ~3.1 MHz with gm1 ~390 uS
* Held-phase loop crossing 23-26 kHz over the corners, near f_chop / 4 (loop_dm, extracted core)
xc_c_p   outp zp cap_cmim w=115.5u l=115.5u
xc_c_n   outn zn cap_cmim w=115.5u l=115.5u
* Rz ~15k rppd (58 sq of 2 um), ~1.3 / gm2: RHP zero moved into the LHP, near p2
xr_z_p   zp o1p vss rppd w=2u l=116u
xr_z_n   zn o1n vss rppd w=2u l=116u
* Wire loads, estimated: the outputs run ~200 um to the ADC and the feedback chopper
xcw_op outp vss cparasitic c=20f
xcw_on outn vss cparasitic c=20f
xcw_1p o1p vss cparasitic c=5f
xcw_1n o1n vss cparasitic c=5f
.ends stage2
