* stage2: class-A Miller second stage of sprquad, one side per output. PMOS common source (gate
* on the first-stage output o1), NMOS current-sink load from vbn2, Miller Cc with Rz in series
* (Rz above 1/gm2 moves the right-half-plane zero into the left half plane, near p2; design
* review R6).
* Why PMOS: O1 = VDD - Vsg2 follows the supply, so at 1.08 V it sits low enough for the fold node
* (>= 0.40 V) and quad_n (>= 0.15 V) below it, and at every corner high enough below the load
* node (quad_p >= 0.15 V, loads ~0.2 V of Vsd): Vsg2 must lie between 0.35 V (ff, 85 C) and
* 0.52 V (ss, -20 C), a 0.14 V spread that this device's own Vsg takes (sprquad architecture,
* Operating points; an NMOS stage 2 puts O1 at its Vgs, highest where VDD is lowest).
* Loop budget (architecture, Loops): GBW = gm1 / (2 pi Cc) ~ 3.1 MHz with gm1 ~ 390 uS and
* Cc = 20 pF; the held-phase loop crosses at 23-26 kHz over the corners (loop_dm, extracted
* core), near f_chop / 4.
.subckt stage2 o1p o1n outp outn vbn2 vdd vss
* Common source, 5 uA: 12u/1u (two 6 um fingers) puts Vsg2 at ~0.44 V at typ, ~0.50 V at
* slow_cold and ~0.36 V at ff / 85 C (single-device runs, 8u/1u: 0.459 / 0.523 / 0.381 V;
* 16u/1u: 0.418 / 0.485 / 0.335 V); gm2 ~ 90 uS.
xm_cs_p  outp o1p vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xm_cs_n  outn o1n vdd vdd sg13_lv_pmos w=12u l=1u ng=2
* NMOS sinks, 5 uA: 2.5x the bias master (0.8u/4u at 2 uA); L = 4 um for output resistance.
xm_ld_p  outp vbn2 vss vss sg13_lv_nmos w=2u l=4u
xm_ld_n  outn vbn2 vss vss sg13_lv_nmos w=2u l=4u
* Miller capacitors: 20 pF cap_cmim (115.5 um square at 1.5 fF/um2), top plate on the output.
xc_c_p   outp zp cap_cmim w=115.5u l=115.5u
xc_c_n   outn zn cap_cmim w=115.5u l=115.5u
* Rz ~ 15 kOhm rppd (58 squares of 2 um), ~1.3 / gm2.
xr_z_p   zp o1p vss rppd w=2u l=116u
xr_z_n   zn o1n vss rppd w=2u l=116u
* Estimated wire loads: the output nets run to the ADC and the feedback chopper (~200 um).
xcw_op outp vss cparasitic c=20f
xcw_on outn vss cparasitic c=20f
xcw_1p o1p vss cparasitic c=5f
xcw_1n o1n vss cparasitic c=5f
.ends stage2
