* chop_tg: cross-coupled transmission-gate chopper (CH_IN, CH_FB)
.subckt chop_tg a_p a_n b_p b_n ph1 ph1_b ph2 ph2_b vdd vss
* Wn = 40u, not the 24u that meets Ron <= 1k
* The gain's time-constant term 4 f_chop |tau_in - tau_fb| must stay <= 0.25% at slow_cold with
* Rfb matched at typ: Cin [(1k + Ron_ss) - k_rppd (1k + Ron_tt)] <= 6.25 ns, k_rppd = 1.09.
* Wn 24u: 0.57%, 32u: 0.33%, 40u: 0.21%
* Ron at 0.5 V is the NMOS's alone
* One gate at 0.5 V / VDD/2: 398 / 861 Ohm at slow_cold, 63 / 108 at typ, 31 / 44 at fast_hot
* (block runs of the first cut, schematic, decks not kept)
* Wp = 1.2 Wn: PMOS overlap charge against NMOS channel and overlap charge at turn-off
* Into 20 pF through 1k, 1 ns edges, typ: -2.3 fC at 0.5 V, +1.9 fC at 0.6 V
* Wp 40u: -6.9 / -2.7 fC; 56u: +2.3 / +6.5 fC
* ng = 4: shared drains halve the junction Cp on a and b
* Fingers over 6 um: no narrow-width Vth rise, which costs Ron at slow_cold
* L = 0.13u: Ron and channel charge both scale with L
* Phase 1, straight: a_p-b_p
xmn_pp a_p ph1 b_p vss sg13_lv_nmos w=40u l=0.13u ng=4
xmp_pp a_p ph1_b b_p vdd sg13_lv_pmos w=48u l=0.13u ng=4
* Phase 1, straight: a_n-b_n
xmn_nn a_n ph1 b_n vss sg13_lv_nmos w=40u l=0.13u ng=4
xmp_nn a_n ph1_b b_n vdd sg13_lv_pmos w=48u l=0.13u ng=4
* Phase 2, crossed: a_p-b_n
xmn_pn a_p ph2 b_n vss sg13_lv_nmos w=40u l=0.13u ng=4
xmp_pn a_p ph2_b b_n vdd sg13_lv_pmos w=48u l=0.13u ng=4
* Phase 2, crossed: a_n-b_p
xmn_np a_n ph2 b_p vss sg13_lv_nmos w=40u l=0.13u ng=4
xmp_np a_n ph2_b b_p vdd sg13_lv_pmos w=48u l=0.13u ng=4
.ends chop_tg
