* ota_in: PMOS-input folded-cascode first stage of sprquad, without its cascodes (the quads).
* Tail (self-cascoded) -> PMOS pair -> PMOS pair cascodes -> fold nodes fa/fb, sunk by cascoded
* NMOS sinks; PMOS loads source the load nodes la/lb. quad_n (fa/fb -> o1p/o1n) and quad_p (la/lb -> o1p/o1n) complete
* the cascode. Currents: tail 32 uA, pair 16 uA a side, sinks 19 uA a side, so each quad branch
* carries ~3 uA; the loads (from cmfb's vctl) carry the same 3 uA.
* Headroom (sprquad architecture, Operating points): sink Vds ~0.2 V (vbn_sc), sink cascode
* ~0.2-0.3 V, fold node >= 0.40 V at every corner (VCASN replica in bias), loads 0.15-0.19 V of
* Vsd (VCASP diode in bias). Each of the four switched nodes keeps g0 <= 1 uS, so the quads' Vos
* (and flicker) costs g0 Vos / (2 gm1) <= 6 uV (Budgets: offset direct term).
* Drawn (layout/core.tcl): its extraction carries its own wiring, so this cell holds transistors
* only; the estimated loads of the fold and load wires to the quads (4 fF each) are the
* assembly's, in cells/sprquad.sp.
.subckt ota_in sp sn fa fb la lb vbp_tail vbp_pc vbn_sink vbn_sc vctl vdd vss
* Tail, 32 uA, self-cascode (same gate): the upper, long device sets the current, the lower, wide
* one holds its drain still. Replica in bias: 2u/2u + 2u/0.5u at 2 uA. W = 37.6u (four 9.4 um
* fingers), 18.8 times the replica's, for 16 times its current: the tail loses ~15% to the
* replica (the replica sits at Vsd = Vsg, the tail at ~0.25 V; its NMOS feed at 0.2 V of Vds
* against the master's Vgs). 32 uA, not 24: gm1 up by a quarter lowers the pair's, the sinks'
* and the loads' noise and the quads' terms, all read over gm1 (with quad_p's and VCASP's
* changes the noise estimate at ff / 85 C / 1.08 V, the quads' terms referred to the input, fell
* from 31.2 to 25.1 nV/rtHz; Design failures, 39).
xm_tail_a  ntl  vbp_tail vdd  vdd  sg13_lv_pmos w=37.6u l=2u ng=4
xm_tail_b  tail vbp_tail ntl  vdd  sg13_lv_pmos w=37.6u l=0.5u ng=4
* Input pair, 16 uA a side, W/L = 200 (10 um fingers): weak to moderate inversion, gm/Id ~24,
* gm1 ~390 uS at typ and >= 320 uS at 85 C (noise: OTA <= 20 nV/rtHz; offset: direct and indirect terms over
* gm1). L = 2 um: its drain conductance sits on the fold node (0.8 uS at L = 0.5 um and 10 uA
* in the first cut; 0.76 uS at L = 1.5 um, slow_cold, where it was most of g0). 800 um2 of gate
* puts its flicker corner far below f_chop. Bulk on its own source (no body effect; the VCMI
* replica copies this Vsg).
xm_in_p    da   sp   tail tail sg13_lv_pmos w=400u l=2u ng=40
xm_in_n    db   sn   tail tail sg13_lv_pmos w=400u l=2u ng=40
* Pair cascodes, 16 uA: each half period a fold node steps by its quad_n pair's Vos, and without
* them the pair's drain took that step: 8.8 uV of offset in one mismatch sample with mismatch in
* quad_n alone, 0.85 uV with the cascodes (offset bench, typ; Design failures, 26). They also take
* the pair's drain conductance off the fold node. W/L = 100 (ten 10 um fingers), gate vbp_pc from
* a replica in bias that leaves the pair ~0.18 V of Vsd; bulk on the own source (no body effect,
* and the replica's bulk likewise).
xm_pc_a    fa   vbp_pc   da   da   sg13_lv_pmos w=100u l=1u ng=10
xm_pc_b    fb   vbp_pc   db   db   sg13_lv_pmos w=100u l=1u ng=10
* Sinks, ~19 uA: 10x the bias master (0.8u/4u at 2 uA, less ~5% for their 0.2 V of Vds), L = 4 um; gm/Id ~6.5 (strong side of
* moderate inversion) keeps their thermal noise at ~0.5 of the pair's and Vdsat near 0.13 V for
* their 0.2 V of Vds. Their mismatch and flicker are chopped by quad_n. Ten 0.8 um fingers,
* the master's width: with 3 um fingers the narrow-width effect made the ratio 8.2 at typ, 8.8 at
* slow_cold and 7.7 at fast_hot (single-mirror runs, eight fingers), and the quad branch current
* (sink less pair) swung from 4.5 to 2.5 uA; with equal fingers it stays near 3 uA (Design
* failures, 21).
xm_sink_a  ka   vbn_sink vss vss sg13_lv_nmos w=8u l=4u ng=10
xm_sink_b  kb   vbn_sink vss vss sg13_lv_nmos w=8u l=4u ng=10
* Sink cascodes, 19 uA in 24u/2u: 1.3x the density of the bias block's branch cascodes (3.2u/2u
* at 2 uA), so vbn_sc leaves each sink 0.22-0.24 V of Vds; gm/gds turns the sink's ~12 uS (at its knee) into a fraction of
* a uS at the fold node. L = 2 um: at L = 1 um the cascode's own gds was 12 uS at 0.22 V of Vds
* and the cascoded sink 0.47 uS (loop_dm operating point, typ).
xm_casc_a  fa   vbn_sc   ka  vss sg13_lv_nmos w=24u l=2u ng=4
xm_casc_b  fb   vbn_sc   kb  vss sg13_lv_nmos w=24u l=2u ng=4
* Loads, ~3 uA: mirrors of the cmfb diode (10u/3u at 1 uA). W/L 10.7 (gm/Id 16-20, weak to
* moderate inversion) gives 0.44-0.63 uS of gds at 0.18-0.20 V of Vsd over the three corners
* (32u/3u at 3 uA, single-device runs); 8u/2u gave 0.93-1.46 uS there. Chopped by quad_p.
xm_load_a  la   vctl vdd  vdd  sg13_lv_pmos w=32u l=3u ng=4
xm_load_b  lb   vctl vdd  vdd  sg13_lv_pmos w=32u l=3u ng=4
.ends ota_in
