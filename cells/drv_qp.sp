* drv_qp: inverting make-before-break driver of quad_p, gates VCASP..VDD
.subckt drv_qp q1 q2 g1 g2 vcasp vdd vss
* NOR LATCH
* x1 = NOR(q2, d2), x2 = NOR(q1, d1), d = delayed x, as in drv_qn
xm_n1a x1 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_n1b x1 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p1a p1 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_p1b x1 d2 p1  vdd sg13_lv_pmos w=2u l=0.13u
xm_n2a x2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_n2b x2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p2a p2 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_p2b x2 d1 p2  vdd sg13_lv_pmos w=2u l=0.13u

* FEEDBACK DELAYS
* Two starved inverters each, L = 1.8u, longer than drv_qn's
* The output stage pulls the incoming gate down to VCASP (0.76 V at fast_hot) with only ~0.56 V
* of Vgs, which eats the overlap where the delay is shortest.
* First cut's 3u output NMOS: 0.80 ns at fast_hot with L = 1.6u, 3.17 ns at slow_cold with 2.0u
* (Design failures, 20)
* With the 15u NMOS: 1.88-2.44 ns over the corners (core_drv_q, bias block rails, extracted)
xm_da1n e1 x1 vss vss sg13_lv_nmos w=0.3u l=1.8u
xm_da1p e1 x1 vdd vdd sg13_lv_pmos w=0.6u l=1.8u
xm_db1n d1 e1 vss vss sg13_lv_nmos w=0.3u l=1.8u
xm_db1p d1 e1 vdd vdd sg13_lv_pmos w=0.6u l=1.8u
xm_da2n e2 x2 vss vss sg13_lv_nmos w=0.3u l=1.8u
xm_da2p e2 x2 vdd vdd sg13_lv_pmos w=0.6u l=1.8u
xm_db2n d2 e2 vss vss sg13_lv_nmos w=0.3u l=1.8u
xm_db2p d2 e2 vdd vdd sg13_lv_pmos w=0.6u l=1.8u

* OUTPUT STAGE
* Complements x1b, x2b
xm_i1n x1b x1 vss vss sg13_lv_nmos w=1u l=0.13u
xm_i1p x1b x1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_i2n x2b x2 vss vss sg13_lv_nmos w=1u l=0.13u
xm_i2p x2b x2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* g1 = x2, g2 = x1 (on = low): both gates low for the feedback delay at each swap
* Load: two quad_p gates (32u/2u) and wire
* PMOS 6u, 3x the first cut's: in weak inversion the gates' charge is mostly overlap and depletion
* NMOS 15u (2 x 7.5 um) pulls the incoming gate down with only VDD - VCASP of Vgs (0.51 V at
* fast_hot, 0.63 V at slow_cold), and the incoming quad_p device carries its branch only once
* its gate has settled.
* 3u: a gap of 1.6-2.6 ns at every corner (core_drv_q, extracted)
* 9u: 1.3-1.7 ns of overlap at mid-swing, but the load nodes still rose 97-110 mV a swap
* 15u: 1.9-2.4 ns and 29-34 mV (core_drv_q, core_quad_gap, extracted; Design failures, 41)
xm_o1u g1 x2b vdd   vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm_o1d g1 x2b vcasp vss sg13_lv_nmos w=15u l=0.13u ng=2
xm_o2u g2 x1b vdd   vdd sg13_lv_pmos w=6u l=0.13u ng=2
xm_o2d g2 x1b vcasp vss sg13_lv_nmos w=15u l=0.13u ng=2
* Transistors only, as layout/core.tcl draws the cell; the gate wires' load (10 fF a net) is
* in cells/sprquad.sp
.ends drv_qp
