* ota_in: PMOS-input folded-cascode first stage, without its cascodes (the quads)
.subckt ota_in sp sn fa fb la lb vbp_tail vbp_pc vbn_sink vbn_sc vctl vdd vss
* TAIL
* 32 uA, self-cascode: long upper device sets the current, wide lower one holds its drain
* W = 37.6u (4 x 9.4 um): 18.8x the replica for 16x its 2 uA
* The tail loses ~15% to the bias replica, which sits at Vsd = Vsg (the tail at ~0.25 V) with
* its NMOS feed at 0.2 V of Vds against the master's Vgs.
* 32 uA, not 24: gm1 up by a quarter lowers every noise term read over gm1
* With the quad_p and VCASP changes: 31.2 to 25.1 nV/rtHz at ff / 85 C / 1.08 V
* (noise estimate, quads' terms referred to the input; Design failures, 39)
xm_tail_a  ntl  vbp_tail vdd  vdd  sg13_lv_pmos w=37.6u l=2u ng=4
xm_tail_b  tail vbp_tail ntl  vdd  sg13_lv_pmos w=37.6u l=0.5u ng=4

* INPUT PAIR
* 16 uA a side, W/L = 200 (10 um fingers): gm/Id ~24, weak to moderate inversion
* gm1 ~390 uS at typ, >= 320 uS at 85 C: OTA noise <= 20 nV/rtHz, offset terms
* L = 2u: its gds sits on the fold node
* 0.8 uS at L = 0.5u and 10 uA (first cut); 0.76 uS at L = 1.5u, slow_cold, most of g0
* 800 um2 of gate: flicker corner far below f_chop
* Bulk on source: no body effect, and the VCMI replica copies this Vsg
xm_in_p    da   sp   tail tail sg13_lv_pmos w=400u l=2u ng=40
xm_in_n    db   sn   tail tail sg13_lv_pmos w=400u l=2u ng=40

* PAIR CASCODES
* 16 uA, W/L = 100 (10 x 10 um), bulk on source; the pair keeps ~0.18 V of Vsd
* Each half period a fold node steps by its quad_n pair's Vos, and without the cascodes the
* pair's drain took that step: 8.8 uV of offset against 0.85 uV with them (one sample, mismatch
* in quad_n alone, offset bench, typ; Design failures, 26).
* They also take the pair's gds off the fold node
xm_pc_a    fa   vbp_pc   da   da   sg13_lv_pmos w=100u l=1u ng=10
xm_pc_b    fb   vbp_pc   db   db   sg13_lv_pmos w=100u l=1u ng=10

* SINKS
* ~19 uA: 10x the bias master (0.8u/4u at 2 uA), less ~5% at 0.2 V of Vds
* L = 4u, gm/Id ~6.5: thermal noise ~0.5 of the pair's, Vdsat near 0.13 V
* Mismatch and flicker chopped by quad_n
* Ten 0.8 um fingers, the master's width
* With 3 um fingers the narrow-width effect made the ratio 8.2 / 8.8 / 7.7 at typ / slow_cold /
* fast_hot (single-mirror runs, eight fingers), and the quad branch current swung from 4.5 to
* 2.5 uA (Design failures, 21).
xm_sink_a  ka   vbn_sink vss vss sg13_lv_nmos w=8u l=4u ng=10
xm_sink_b  kb   vbn_sink vss vss sg13_lv_nmos w=8u l=4u ng=10
* Sink cascodes, 24u/2u at 19 uA, ~0.2-0.3 V of Vds
* 1.3x the density of the bias branch cascodes: sinks keep 0.22-0.24 V of Vds
* gm/gds: the sink's ~12 uS at its knee becomes a fraction of a uS at the fold node
* L = 2u: at 1u the cascode's own gds was 12 uS, the cascoded sink 0.47 uS (loop_dm op, typ)
* g0 <= 1 uS at each switched node keeps the quads' Vos and flicker at g0 Vos / (2 gm1) <= 6 uV
xm_casc_a  fa   vbn_sc   ka  vss sg13_lv_nmos w=24u l=2u ng=4
xm_casc_b  fb   vbn_sc   kb  vss sg13_lv_nmos w=24u l=2u ng=4

* LOADS
* ~3 uA, mirrors of the cmfb diode (10u/3u at 1 uA); chopped by quad_p
* W/L 10.7, gm/Id 16-20: gds 0.44-0.63 uS at 0.18-0.20 V of Vsd over the three corners
* 8u/2u gave 0.93-1.46 uS (single-device runs)
xm_load_a  la   vctl vdd  vdd  sg13_lv_pmos w=32u l=3u ng=4
xm_load_b  lb   vctl vdd  vdd  sg13_lv_pmos w=32u l=3u ng=4
* Transistors only, as layout/core.tcl draws the cell; the wires' 4 fF are in cells/sprquad.sp
.ends ota_in
