* drv_ch: phase buffers of both choppers, so CH_IN and CH_FB see the same edges
.subckt drv_ch c1 c2 ph1 ph1_b ph2 ph2_b vdd vss
* PHASE 1 LANE
* ph1_b takes three inversions, ph1 two and an always-on pass gate standing in for the third, so
* both start from x1 with two stages each. A weak cross-coupled pair holds y1 and z1
* complementary, which pulls the outputs' crossings together at every corner. Sizes from block
* runs of the first cut (drv_ch with two chop_tg, schematic, decks not kept).
* Input inverter: the kit buffer (~2k) drives only its ~5 fF gate
xmn_in1 x1 c1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_in1 x1 c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Complement path, first stage
xmn_b11 y1 x1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_b11 y1 x1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* True path, pass gate always on
xmn_dly1 x1 vdd z1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_dly1 x1 vss z1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Weak cross-coupled pair y1-z1
xmn_kyz1 z1 y1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_kyz1 z1 y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn_kzy1 y1 z1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_kzy1 y1 z1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* Output stages: ph_b loads 4 PMOS gates (48u), ph 4 NMOS gates (40u)
xmn_b21 ph1_b y1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp_b21 ph1_b y1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmn_t1 ph1 z1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp_t1 ph1 z1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* PHASE 2 LANE
* Input inverter
xmn_in2 x2 c2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_in2 x2 c2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Complement path, first stage
xmn_b12 y2 x2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_b12 y2 x2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* True path, pass gate always on
xmn_dly2 x2 vdd z2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_dly2 x2 vss z2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Weak cross-coupled pair y2-z2
xmn_kyz2 z2 y2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_kyz2 z2 y2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn_kzy2 y2 z2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_kzy2 y2 z2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* Output stages
xmn_b22 ph2_b y2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp_b22 ph2_b y2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmn_t2 ph2 z2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp_t2 ph2 z2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* Transistors only, as layout/core.tcl draws the cell; the phase wires' load is in
* cells/sprquad.sp
.ends drv_ch
