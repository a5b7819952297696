* stage2: class-A Miller second stage of sprquad, one side per output. NMOS common source (gate
* on the first-stage output o1), PMOS current-source load from vbp2, Miller Cc with Rz in series
* (Rz ~ 1/gm2 moves the right-half-plane zero out; design review R6).
* Loop budget (architecture, Loops): GBW = gm1 / (2 pi Cc) ~ 2.2 MHz with gm1 ~ 220 uS and
* Cc = 15 pF; p2 ~ gm2 / (2 pi (CL + C1)) ~ 4 MHz with the 2 pF ADC load.
.subckt stage2 o1p o1n outp outn vbp2 vdd vss
* Common source, 5 uA: W/L = 1 puts Vgs (= O1, the first-stage output level) near 0.40 V at
* typ, which leaves the quads 0.15-0.2 V of Vds above the 0.2 V fold nodes (design review R7);
* gm/Id ~ 12, gm2 ~ 60 uS. L = 2 um for gain (A0 beta >= 50 dB needs A0 >= 90 dB).
xm_cs_p  outp o1p vss vss sg13_lv_nmos w=2u l=2u
xm_cs_n  outn o1n vss vss sg13_lv_nmos w=2u l=2u
* PMOS loads, 5 uA, mirrors of the 1.6u/2u bias diode at 2 uA; L = 2 um for output resistance.
xm_ld_p  outp vbp2 vdd vdd sg13_lv_pmos w=4u l=2u
xm_ld_n  outn vbp2 vdd vdd sg13_lv_pmos w=4u l=2u
* Miller capacitors: 15 pF cap_cmim (100 um x 100 um at 1.5 fF/um2), top plate on the output.
xc_c_p   outp zp cap_cmim w=100u l=100u
xc_c_n   outn zn cap_cmim w=100u l=100u
* Rz = 16 kOhm rppd (~1/gm2): 62 squares of 2 um at 260 Ohm/sq.
xr_z_p   zp o1p vss rppd w=2u l=124u
xr_z_n   zn o1n vss rppd w=2u l=124u
* Estimated wire loads: the output nets run to the ADC and the feedback chopper (~200 um).
xcw_op outp vss cparasitic c=20f
xcw_on outn vss cparasitic c=20f
xcw_1p o1p vss cparasitic c=5f
xcw_1n o1n vss cparasitic c=5f
.ends stage2
