* drv_qn: gate driver of quad_n. Non-inverting (q1 high -> g1 at VCASN -> the straight pair
* conducts; design review R2). Make-before-break: a cross-coupled NOR pair whose feedback runs
* through a delay makes x1/x2 never high together; the gates are the complements, so the
* incoming gate rises before the outgoing one falls, by about the feedback delay (1-3 ns target,
* design review R1). Last stage: an inverter from VCASN to VSS, so the gates swing VSS..VCASN.
.subckt drv_qn q1 q2 g1 g2 vcasn vdd vss
* NOR latch: x1 = NOR(q2, d2), x2 = NOR(q1, d1), d = delayed x; minimum logic devices (0.13 um), PMOS 2x for
* the series pair.
xm_n1a x1 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_n1b x1 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p1a p1 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_p1b x1 d2 p1  vdd sg13_lv_pmos w=2u l=0.13u
xm_n2a x2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_n2b x2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p2a p2 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_p2b x2 d1 p2  vdd sg13_lv_pmos w=2u l=0.13u
* Feedback delays: two starved inverters each (L = 1.4 um) set the overlap: 1.62 ns at typ,
* 1.84 ns at slow_cold, 1.51 ns at fast_hot (driver block run with both quads as load). L = 1 um
* gave 0.90 ns in the whole circuit at typ, below the 1-3 ns target.
xm_da1n e1 x1 vss vss sg13_lv_nmos w=0.3u l=1.4u
xm_da1p e1 x1 vdd vdd sg13_lv_pmos w=0.6u l=1.4u
xm_db1n d1 e1 vss vss sg13_lv_nmos w=0.3u l=1.4u
xm_db1p d1 e1 vdd vdd sg13_lv_pmos w=0.6u l=1.4u
xm_da2n e2 x2 vss vss sg13_lv_nmos w=0.3u l=1.4u
xm_da2p e2 x2 vdd vdd sg13_lv_pmos w=0.6u l=1.4u
xm_db2n d2 e2 vss vss sg13_lv_nmos w=0.3u l=1.4u
xm_db2p d2 e2 vdd vdd sg13_lv_pmos w=0.6u l=1.4u
* Output stage: an inverter between VCASN (0.72 / 0.74 / 0.69 V at typ / slow_cold / fast_hot, 0.60 V
* at ff / 85 C / 1.08 V: loop_dm operating points; the quad_n replica's gate) and VSS, so the
* gates swing VSS..VCASN: g1 = NOT x2, g2 = NOT x1 (x1/x2 never high together, so both gates are
* high for the feedback delay: make-before-break). PMOS pull-up from VCASN: Vsg = VCASN, 0.6-0.75 V
* when on, off with its gate at VDD (an NMOS pull-up from VCASN would have ~0.2 V of Vgs at
* 1.08 V). Each gate net carries two quad_n gates (16u/2u each) and wire: 6u PMOS (Vsg 0.6-0.75 V)
* and 3u NMOS give a few-ns edges at slow_cold.
xm_o1u g1 x2 vcasn vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm_o1d g1 x2 vss   vss sg13_lv_nmos w=3u l=0.13u
xm_o2u g2 x1 vcasn vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm_o2d g2 x1 vss   vss sg13_lv_nmos w=3u l=0.13u
* The wires from g1 and g2 to the quad are the assembly's (cells/sprquad.sp carries their
* estimated load, 10 fF a net); this cell is what layout/core.tcl draws, transistors only.
.ends drv_qn
