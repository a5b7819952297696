* drv_ch: phase buffers for both choppers (CH_IN and CH_FB), so both see the same edges.
* c1, c2 from kit buffers (sg13g2_buf_1, non-overlapping, 312 ns dead time); outputs drive
* the NMOS gates (ph1, ph2) and PMOS gates (ph1_b, ph2_b) of 2 choppers x 2 TGs each:
* 4 x W40u/L0.13u NMOS on ph, 4 x W48u/L0.13u PMOS on ph_b.
* One lane a phase (identical for c1 and c2), c = c1 or c2:
*   c -> inv_in -> x
*   x -> inv_b1 -> y -> inv_b2 -> ph_b         (three inversions: complement)
*   x -> tg_dly (always on) -> z -> inv_t -> ph (two inversions and a pass gate: true)
* The pass gate stands in for inv_b1's delay, so ph and ph_b start from the same node x with
* two stages each; a weak cross-coupled pair y-z holds the inputs of the two output stages
* complementary, which pulls their crossings together at every corner.
* Sizing notes: block runs of the first cut (drv_ch with two chop_tg, schematic; scratch decks
* not kept).
.subckt drv_ch c1 c2 ph1 ph1_b ph2 ph2_b vdd vss
* ---- phase 1 lane: c1 -> ph1, ph1_b (internal x1 y1 z1)
* input inverter: small, the kit buffer (~2 k) drives only its ~5 fF gate
xmn_in1 x1 c1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_in1 x1 c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* complement path, first stage: delay matched by tg_dly
xmn_b11 y1 x1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_b11 y1 x1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* true path, pass gate always on: its delay stands in for inv_b1
xmn_dly1 x1 vdd z1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_dly1 x1 vss z1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* weak cross-coupled pair between y and z: aligns the output stages' inputs
xmn_kyz1 z1 y1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_kyz1 z1 y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn_kzy1 y1 z1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_kzy1 y1 z1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* output stages: ph_b loads 4 PMOS gates (48u), ph loads 4 NMOS gates (40u)
xmn_b21 ph1_b y1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp_b21 ph1_b y1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmn_t1 ph1 z1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp_t1 ph1 z1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* ---- phase 2 lane, identical: c2 -> ph2, ph2_b (internal x2 y2 z2)
* input inverter: small, the kit buffer (~2 k) drives only its ~5 fF gate
xmn_in2 x2 c2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_in2 x2 c2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* complement path, first stage: delay matched by tg_dly
xmn_b12 y2 x2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_b12 y2 x2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* true path, pass gate always on: its delay stands in for inv_b1
xmn_dly2 x2 vdd z2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_dly2 x2 vss z2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* weak cross-coupled pair between y and z: aligns the output stages' inputs
xmn_kyz2 z2 y2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_kyz2 z2 y2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn_kzy2 y2 z2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_kzy2 y2 z2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* output stages: ph_b loads 4 PMOS gates (48u), ph loads 4 NMOS gates (40u)
xmn_b22 ph2_b y2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp_b22 ph2_b y2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmn_t2 ph2 z2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp_t2 ph2 z2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* The wires from these outputs to both choppers are the assembly's (cells/sprquad.sp carries
* their estimated load); this cell is what layout/core.tcl draws, transistors only.
.ends drv_ch
