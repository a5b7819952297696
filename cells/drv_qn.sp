* drv_qn: non-inverting make-before-break driver of quad_n, gates VSS..VCASN
.subckt drv_qn q1 q2 g1 g2 vcasn vdd vss
* NOR LATCH
* x1 = NOR(q2, d2), x2 = NOR(q1, d1), d = delayed x: x1 and x2 are never high together
* Minimum logic devices, PMOS 2x for the series pair
xm_n1a x1 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_n1b x1 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p1a p1 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_p1b x1 d2 p1  vdd sg13_lv_pmos w=2u l=0.13u
xm_n2a x2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_n2b x2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p2a p2 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_p2b x2 d1 p2  vdd sg13_lv_pmos w=2u l=0.13u

* FEEDBACK DELAYS
* Two starved inverters each, L = 1.4u: overlap 1.62 / 1.84 / 1.51 ns, target 1-3 ns
* (typ / slow_cold / fast_hot, driver block run, both quads as load)
* L = 1u gave 0.90 ns in the whole circuit at typ
xm_da1n e1 x1 vss vss sg13_lv_nmos w=0.3u l=1.4u
xm_da1p e1 x1 vdd vdd sg13_lv_pmos w=0.6u l=1.4u
xm_db1n d1 e1 vss vss sg13_lv_nmos w=0.3u l=1.4u
xm_db1p d1 e1 vdd vdd sg13_lv_pmos w=0.6u l=1.4u
xm_da2n e2 x2 vss vss sg13_lv_nmos w=0.3u l=1.4u
xm_da2p e2 x2 vdd vdd sg13_lv_pmos w=0.6u l=1.4u
xm_db2n d2 e2 vss vss sg13_lv_nmos w=0.3u l=1.4u
xm_db2p d2 e2 vdd vdd sg13_lv_pmos w=0.6u l=1.4u

* OUTPUT STAGE
* g1 = NOT x2, g2 = NOT x1: both gates high for the feedback delay at each swap
* VCASN 0.72 / 0.74 / 0.69 V at typ / slow_cold / fast_hot, 0.60 V at ff / 85 C / 1.08 V
* (loop_dm operating points)
* PMOS pull-up from VCASN: Vsg = VCASN when on, off with its gate at VDD
* An NMOS pull-up would have ~0.2 V of Vgs at 1.08 V
* 6u PMOS, 3u NMOS: a few-ns edges at slow_cold on two quad_n gates (16u/2u) and wire
xm_o1u g1 x2 vcasn vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm_o1d g1 x2 vss   vss sg13_lv_nmos w=3u l=0.13u
xm_o2u g2 x1 vcasn vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm_o2d g2 x1 vss   vss sg13_lv_nmos w=3u l=0.13u
* Transistors only, as layout/core.tcl draws the cell; the gate wires' load (10 fF a net) is
* in cells/sprquad.sp
.ends drv_qn
