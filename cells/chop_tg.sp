* chop_tg: four identical transmission gates, cross-coupled; used as CH_IN (passes the bridge's
* 0.5 V common mode: a side on the bridge, b side on Cin) and as CH_FB (passes VDD/2: a side on
* OUTP/OUTN, b side on Rfb/Cfb). Phase 1 (ph1 high, ph1_b low): a_p-b_p, a_n-b_n.
* Phase 2 (ph2 high, ph2_b low): a_p-b_n, a_n-b_p. Gates from drv_ch; bulks NMOS vss, PMOS vdd.
*
* Sizing (block runs of the first cut, schematic; their scratch decks are not kept):
* - Ron at 0.5 V is the NMOS's (the PMOS barely conducts at Vsg = 0.5 V). At slow_cold
*   (mos_ss, 1.08 V, -20 C) one gate gives 398 Ohm at 0.5 V and 861 Ohm at VDD/2 (0.54 V);
*   typ 63 / 108 Ohm, fast_hot 31 / 44 Ohm (ron_w_*.sp).
* - Wn = 40u, not the 24u that just meets Ron <= 1 k (859 Ohm): the gain budget's time-constant
*   line 4 f_chop |tau_in - tau_fb| <= 0.25% with Rfb matched at typ needs
*   Cin [(1k + Ron_ss) - k_rppd (1k + Ron_tt)] <= 6.25 ns at slow_cold (k_rppd = 1.09):
*   Wn 24u gives 0.57%, 32u 0.33%, 40u 0.21%.
* - Wp = 1.2 Wn balances the injected charge of the NMOS (channel electrons and overlap) against
*   the PMOS's overlap at turn-off: into 20 pF through 1 k, 1 ns gate edges, typ, one gate:
*   -2.3 fC at 0.5 V and +1.9 fC at 0.6 V (Wp 40u: -6.9 / -2.7 fC; 56u: +2.3 / +6.5 fC).
* - Four fingers a device (10 um and 12 um): shared drains halve the junction Cp on a and b;
*   wider fingers than 6 um avoid the narrow-width Vth rise that costs Ron at slow_cold.
* - L = 0.13u (minimum): Ron and channel charge both scale with L.
.subckt chop_tg a_p a_n b_p b_n ph1 ph1_b ph2 ph2_b vdd vss
* phase 1, straight: a_p-b_p
xmn_pp a_p ph1 b_p vss sg13_lv_nmos w=40u l=0.13u ng=4
xmp_pp a_p ph1_b b_p vdd sg13_lv_pmos w=48u l=0.13u ng=4
* phase 1, straight: a_n-b_n
xmn_nn a_n ph1 b_n vss sg13_lv_nmos w=40u l=0.13u ng=4
xmp_nn a_n ph1_b b_n vdd sg13_lv_pmos w=48u l=0.13u ng=4
* phase 2, crossed: a_p-b_n
xmn_pn a_p ph2 b_n vss sg13_lv_nmos w=40u l=0.13u ng=4
xmp_pn a_p ph2_b b_n vdd sg13_lv_pmos w=48u l=0.13u ng=4
* phase 2, crossed: a_n-b_p
xmn_np a_n ph2 b_p vss sg13_lv_nmos w=40u l=0.13u ng=4
xmp_np a_n ph2_b b_p vdd sg13_lv_pmos w=48u l=0.13u ng=4
.ends chop_tg
