* drv_qp: gate driver of quad_p. Inverting (q1 high -> g1 at VCASP -> the straight pair
* conducts; design review R2). Same make-before-break core as drv_qn: x1/x2 from a cross-coupled
* NOR pair with delayed feedback are never high together; g1 = x2 and g2 = x1 (on = low), so the
* incoming gate falls before the outgoing one rises (1-3 ns target, design review R1). Last stage:
* an inverter whose lower rail is VCASP (NMOS, Vgs = VDD - VCASP, 0.51-0.63 V), so the gates swing
* VCASP..VDD.
.subckt drv_qp q1 q2 g1 g2 vcasp vdd vss
* NOR latch: x1 = NOR(q2, d2), x2 = NOR(q1, d1), d = delayed x.
xm_n1a x1 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_n1b x1 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p1a p1 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_p1b x1 d2 p1  vdd sg13_lv_pmos w=2u l=0.13u
xm_n2a x2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_n2b x2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p2a p2 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_p2b x2 d1 p2  vdd sg13_lv_pmos w=2u l=0.13u
* Feedback delays: two starved inverters each, L = 1.8 um (longer than drv_qn's 1.4 um: this
* output stage pulls the incoming gate down to VCASP, 0.76 V at fast_hot, with only ~0.56 V of
* Vgs, which eats the overlap where the delay is shortest). With the first cut's 3u output NMOS,
* L = 1.6 um gave 0.80 ns at fast_hot and 2.0 um 3.17 ns at slow_cold (Design failures, 20); with
* the 15u output NMOS below the drawn cell overlaps 1.88-2.44 ns over the corners (core_drv_q,
* rails from the bias block, extracted).
xm_da1n e1 x1 vss vss sg13_lv_nmos w=0.3u l=1.8u
xm_da1p e1 x1 vdd vdd sg13_lv_pmos w=0.6u l=1.8u
xm_db1n d1 e1 vss vss sg13_lv_nmos w=0.3u l=1.8u
xm_db1p d1 e1 vdd vdd sg13_lv_pmos w=0.6u l=1.8u
xm_da2n e2 x2 vss vss sg13_lv_nmos w=0.3u l=1.8u
xm_da2p e2 x2 vdd vdd sg13_lv_pmos w=0.6u l=1.8u
xm_db2n d2 e2 vss vss sg13_lv_nmos w=0.3u l=1.8u
xm_db2p d2 e2 vdd vdd sg13_lv_pmos w=0.6u l=1.8u
* Complements, to drive the output inverters (g1 = NOT x2b = x2).
xm_i1n x1b x1 vss vss sg13_lv_nmos w=1u l=0.13u
xm_i1p x1b x1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_i2n x2b x2 vss vss sg13_lv_nmos w=1u l=0.13u
xm_i2p x2b x2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* Output inverters onto VCASP: each gate net carries two quad_p gates (32u/2u each) and wire.
* PMOS 6u, three times the first cut's 2u/1u (in weak inversion the gates' charge is mostly
* overlap and depletion). NMOS 15u (two 7.5 um fingers): it pulls the incoming gate down with
* only VDD - VCASP of Vgs (0.51 V at fast_hot, 0.63 V at slow_cold), and the incoming quad_p
* device carries its branch only once its gate has settled at VCASP. With quad_p's gates doubled
* and VCASP from its diode, 3u left a gap of 1.6 to 2.6 ns at every corner (core_drv_q,
* extracted); 9u overlapped 1.3-1.7 ns at mid-swing, but the load nodes still rose 97-110 mV at
* each swap; 15u: 1.9-2.4 ns and 29-34 mV (core_drv_q, core_quad_gap, extracted; Design
* failures, 41).
xm_o1u g1 x2b vdd   vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm_o1d g1 x2b vcasp vss sg13_lv_nmos w=15u l=0.13u ng=2
xm_o2u g2 x1b vdd   vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm_o2d g2 x1b vcasp vss sg13_lv_nmos w=15u l=0.13u ng=2
* The wires from g1 and g2 to the quad are the assembly's (cells/sprquad.sp carries their
* estimated load, 10 fF a net); this cell is what layout/core.tcl draws, transistors only.
.ends drv_qp
