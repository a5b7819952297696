* stage2: class-A Miller second stage of sprquad, one side per output. NMOS common source (gate
* on the first-stage output o1), PMOS current-source load from vbp2, Miller Cc with Rz in series
* (Rz above 1/gm2 moves the right-half-plane zero into the left half plane, near p2; design
* review R6).
* Loop budget (sprquad architecture, Loops): GBW = gm1 / (2 pi Cc) ~ 2.7 MHz with gm1 ~ 250 uS and
* Cc = 15 pF; p2 ~ gm2 / (2 pi (CL + C1)) ~ 2.5 MHz with the 2 pF ADC load; the differential loop
* crosses near 23 kHz (noise gain ~ 101).
.subckt stage2 o1p o1n outp outn vbp2 vdd vss
* Common source, ~4.5 uA: W/L = 0.5 sets Vgs (= O1, the first-stage output level) at 0.46 V at
* typ, 0.41 V at fast_hot and at ff / 85 C / 1.08 V, so quad_n keeps >= 0.16 V of Vds above the
* fold node at every corner and at that crossing (design review R7; W/L = 1 left it 0.084 V at
* fast_hot); gm2 = 37 uS (gm/Id ~ 8) at typ. L = 2 um for gain (A0 beta >= 50 dB needs A0 >= 90 dB).
xm_cs_p  outp o1p vss vss sg13_lv_nmos w=1u l=2u
xm_cs_n  outn o1n vss vss sg13_lv_nmos w=1u l=2u
* PMOS loads, 5 uA, mirrors of the 1.6u/2u bias diode at 2 uA; L = 2 um for output resistance.
xm_ld_p  outp vbp2 vdd vdd sg13_lv_pmos w=4u l=2u
xm_ld_n  outn vbp2 vdd vdd sg13_lv_pmos w=4u l=2u
* Miller capacitors: 15 pF cap_cmim (100 um x 100 um at 1.5 fF/um2), top plate on the output.
xc_c_p   outp zp cap_cmim w=100u l=100u
xc_c_n   outn zn cap_cmim w=100u l=100u
* Rz ~ 36 kOhm rppd (140 squares of 2 um), 1.3 x 1/gm2 (27 kOhm): the zero sits near p2 and gives
* the CM loop, which crosses near 300 kHz with a feedback factor near 1, its margin: pm_cm 90 deg
* at typ, 74 at fast_hot, 103 at slow_cold (loop_cm runs, schematic); 16 kOhm left 40 deg at
* fast_hot with this W/L.
xr_z_p   zp o1p vss rppd w=2u l=280u
xr_z_n   zn o1n vss rppd w=2u l=280u
* Estimated wire loads: the output nets run to the ADC and the feedback chopper (~200 um).
xcw_op outp vss cparasitic c=20f
xcw_on outn vss cparasitic c=20f
xcw_1p o1p vss cparasitic c=5f
xcw_1n o1n vss cparasitic c=5f
.ends stage2
