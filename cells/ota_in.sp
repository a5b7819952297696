* ota_in: PMOS-input folded-cascode first stage of sprquad, without its cascodes (the quads).
* Tail (self-cascoded) -> PMOS pair -> fold nodes fa/fb, sunk by the NMOS sinks; PMOS loads
* source the load nodes la/lb. quad_n (fa/fb -> o1p/o1n) and quad_p (la/lb -> o1p/o1n) complete
* the cascode. Currents (architecture, Budgets): tail 20 uA, pair 10 uA a side, sinks 15 uA a
* side, loads 5 uA a side, so each quad branch carries 5 uA.
* vctl (from cmfb) sets the loads; vbp_tail and vbn_sink come from bias.
.subckt ota_in sp sn fa fb la lb vbp_tail vbn_sink vctl vdd vss
* Tail, 20 uA, self-cascode (same gate): the upper, long device sets the current, the lower, wide
* one holds its drain still, so the tail acts as a cascoded source with one bias port. 1/10 replica
* in bias; 22u rather than 20u makes up the 10% that the diode replica (Vsd = Vsg) gives more
* than the tail at its 0.25 V Vsd (core_op run, typ). Vsd about 0.25 V, set by the VCMI replica.
xm_tail_a  ntl  vbp_tail vdd  vdd  sg13_lv_pmos w=22u l=2u ng=4
xm_tail_b  tail vbp_tail ntl  vdd  sg13_lv_pmos w=22u l=0.5u ng=4
* Input pair, 10 uA a side: W/L = 160 puts it in weak inversion (gm1 = 252 uS at typ, gm/Id 26;
* operating point of the loop benches) for the noise budget (OTA <= 20 nV/rtHz); bulk on its own source (no body effect, and the
* pair's Vsg is what the VCMI replica copies); 40 um2 keeps the flicker corner below f_chop.
xm_in_p    fa   sp   tail tail sg13_lv_pmos w=80u l=0.5u ng=8
xm_in_n    fb   sn   tail tail sg13_lv_pmos w=80u l=0.5u ng=8
* Sinks, 15 uA: L = 3 um for a low output conductance at the fold node (the quads' Vos steps the
* fold node each half period, and g0 Vos / 2 gm1 is offset); gm/Id ~ 9 (129 uS) keeps Vdsat near
* 0.12 V for the 0.21 V fold node, but there the sink's gds is 9.8 uS at typ: the largest offset
* term of this first cut (Design failures, 1). Mirror of the bias master (0.8u/3u at 2 uA, x 7.5).
xm_sink_a  fa   vbn_sink vss vss sg13_lv_nmos w=6u l=3u ng=2
xm_sink_b  fb   vbn_sink vss vss sg13_lv_nmos w=6u l=3u ng=2
* Loads, 5 uA: mirrors of the cmfb diode (2u/2u at 1 uA); 13u, not 10u, balances the cmfb pair with the
* diodes' larger Vsd and the tail's 0.9 of 2 uA (core_op run, typ); W/L 6.5, ~0.2 V of Vsd.
* Their mismatch is chopped by quad_p.
xm_load_a  la   vctl vdd  vdd  sg13_lv_pmos w=13u l=2u ng=2
xm_load_b  lb   vctl vdd  vdd  sg13_lv_pmos w=13u l=2u ng=2
* Estimated wire loads (no layout yet): fold and load nodes run from the pair and loads to the
* quads, ~40 um of Metal1/2 each at ~0.1 fF/um.
xcw_fa fa vss cparasitic c=4f
xcw_fb fb vss cparasitic c=4f
xcw_la la vss cparasitic c=4f
xcw_lb lb vss cparasitic c=4f
.ends ota_in
