* bias: cascoded bias of sprquad from the bench reference current IREF (2 uA into iref).
* IREF runs through Rc into the master diode: vbn0 at its gate, vnc = vbn0 + IREF Rc above it,
* the gate of every NMOS branch cascode and, filtered, of the OTA's sink cascodes (vbn_sc): each
* sink and branch device keeps ~0.2 V of Vds. Each bias voltage is the gate of a diode that
* replicates the device that it biases, so it tracks process and temperature:
*   vbn_sink, vbn2  the master's gate, filtered (sinks 9.5x, stage-2 sinks 2.5x the master)
*   vbn_sc          vnc, filtered
*   vbp_tail        1/16 replica of the OTA tail (self-cascode), 2 uA
*   vbp_pc          replica of a pair cascode with its source 0.43 V below VDD (rppd at 2 uA):
*                   the pair's drain sits there, ~0.18 V below its source (VDD - 0.25 V)
*   vcasn           replica of a quad_n device at its current density, its source held by a
*                   supply divider at ~0.405 V at 1.08 V (0.45 V at 1.2 V, 0.49 V at 1.32 V): the
*                   fold nodes sit there (>= 0.40 V at every corner), and quad_n keeps >= 0.15 V
*                   below O1, which also follows VDD (stage2; architecture, Operating points)
*   vcasp           a narrow PMOS diode from VDD: its Vsg less a quad_p device's leaves the
*                   loads 0.15-0.19 V of Vsd, from transistors alone
*   vbn_cm          replica of the cmfb tail
*   vcmi            replica of one input device below a 0.25 V drop (I R): the tail keeps 0.25 V
*   vcmo            VDD/2 from a rhigh divider
* Bias rails that the quad drivers switch carry MIM decoupling (>= 20x the gate charge's share).
.subckt bias iref vbp_tail vbp_pc vbn_sink vbn_sc vcasn vcasp vbn2 vbn_cm vcmi vcmo vdd vss
* Master: 0.8u/4u at 2 uA, the sinks' density (sinks 8u/4u at 19 uA).
* Rc = 45 kOhm (rppd, 173 squares of 1 um): vnc = vbn0 + 0.09 V leaves each sink and branch
* device ~0.2 V of Vds under its cascode (whose Vgs, at its lower density and with its source at
* 0.2 V, is ~0.11 V below the master's); 100 kOhm left the sinks 0.31 V and the sink cascodes
* 0.13 V, in their knee (loop_dm operating point, typ).
xr_c    iref vbn0 vss rppd w=1u l=173u
xm_m    vbn0 vbn0 vss vss sg13_lv_nmos w=0.8u l=4u
* Filters (rppd 13 kOhm, 50 squares, with the decaps below: ~12 MHz) from the master's gate and
* from vnc (the iref pin itself).
xr_sink vbn0 vbn_sink vss rppd w=1u l=50u
xr_n2   vbn0 vbn2 vss rppd w=1u l=50u
xr_sc   iref vbn_sc vss rppd w=1u l=50u
* Cascoded NMOS branches, 2 uA each (master and the sink cascodes' density, 3.2u/2u).
xm_b1   k1 vbn0 vss vss sg13_lv_nmos w=0.8u l=4u
xm_b1c  vbp_tail iref k1 vss sg13_lv_nmos w=3.2u l=2u
xm_b2   k2 vbn0 vss vss sg13_lv_nmos w=0.8u l=4u
xm_b2c  vcasp iref k2 vss sg13_lv_nmos w=3.2u l=2u
* vcmi branch: no cascode (its drain sits at vcmi: 0.40 / 0.61 / 0.84 V at slow_cold / typ /
* fast_hot, loop_dm operating point).
xm_b3   vcmi vbn0 vss vss sg13_lv_nmos w=0.8u l=4u
* vbp_pc branch: no cascode (its drain sits at vbp_pc, ~0.18 V at slow_cold, where this device
* leaves saturation and gives somewhat less than 2 uA: the replica's Vsg then falls a few mV).
xm_b4   vbp_pc vbn0 vss vss sg13_lv_nmos w=0.8u l=4u
* Tail replica (the OTA tail's 37.6u/2u + 37.6u/0.5u at 32 uA), diode-connected: vbp_tail.
xm_rta  nrt vbp_tail vdd vdd sg13_lv_pmos w=2u l=2u
xm_rtb  vbp_tail vbp_tail nrt vdd sg13_lv_pmos w=2u l=0.5u
* vcasp: a diode 1.5u/2u at 2 uA from VDD, in moderate inversion; the load node sits a quad_p
* device's Vsg (32u/2u at 3 uA, weak inversion) above it, so the loads' Vsd is the difference of
* the two Vsg: 0.168 / 0.154 / 0.181 V at typ / slow_cold / fast_hot, 0.178 V at ff / 85 C /
* 1.08 V and 0.185 V at ff / 85 C / 1.32 V with slow passives (loop_dm operating points,
* extracted core). It follows the transistors and the temperature, not the passives: 0.2 V across a
* 100 kOhm rppd spread from 0.175 V (fast passives, where the loads' gds reached 0.84 uS) to
* 0.222 V (slow passives, where quad_p kept 0.129 V of Vds below the O1 of ff / 85 C; Design
* failures, 27 and 40). Bulk on vdd as in the quad.
xm_rcp  vcasp vcasp vdd vdd sg13_lv_pmos w=1.5u l=2u
* vcmi: 125 kOhm rppd (481 squares of 1 um) gives 0.25 V at 2 uA; input-device replica 70u/2u
* (seven 10 um fingers) at 2 uA, bulk on its source as in the pair. The pair (400u/2u at 16 uA)
* is 1.4 times denser, so its Vsg is ~13 mV above the replica's and the tail keeps ~0.24 V. At
* its density (50u) the supply bench's operating point did not converge (Design failures, 42).
xr_cmi  vdd scmi vss rppd w=1u l=481u
xm_rcmi vcmi vcmi scmi scmi sg13_lv_pmos w=70u l=2u ng=7
* vbp_pc: 0.43 V across 215 kOhm rppd (827 squares of 1 um) at 2 uA, then a pair cascode at its
* density (100u/1u at 16 uA -> 12.5u/1u, two fingers, at 2 uA), diode-connected, bulk on its
* source as in the cascodes: their sources, the pair's drains, sit 0.43 V below VDD.
xr_pc   vdd npc vss rppd w=1u l=827u
xm_rpc  vbp_pc vbp_pc npc npc sg13_lv_pmos w=12.5u l=1u ng=2
* PMOS branches from vbp_tail (tail replicas).
* 1 uA into the vcasn replica: half the tail replica.
xm_pa1  na1 vbp_tail vdd vdd sg13_lv_pmos w=1u l=2u
xm_pa2  vcasn vbp_tail na1 vdd sg13_lv_pmos w=1u l=0.5u
* 2 uA into the vbn_cm diode.
xm_pb1  nb1 vbp_tail vdd vdd sg13_lv_pmos w=2u l=2u
xm_pb2  vbn_cm vbp_tail nb1 vdd sg13_lv_pmos w=2u l=0.5u
* vcasn: a quad_n device at its density (16u/2u at ~3 uA -> 5.3u/2u at 1 uA), diode-connected,
* bulk on vss as in the quad, its source on the divider node fr. fr = k VDD + 1 uA x Rth with
* k = R_b / (R_t + R_b) = 0.338 and Rth = 40 kOhm: 0.405 V at 1.08 V; the resistors' corner
* spread moves only the 40 mV term (+-4 mV). Divider current ~6.7 uA at 1.2 V.
xm_rcn  vcasn vcasn fr vss sg13_lv_nmos w=5.3u l=2u
xr_ft   vdd fr vss rppd w=1u l=456u
xr_fb   fr vss vss rppd w=1u l=233u
* vbn_cm diode: the cmfb tail's size and current.
xm_rcm  vbn_cm vbn_cm vss vss sg13_lv_nmos w=0.8u l=3u
* vcmo = VDD/2: two rhigh of 882 squares (441 um of 0.5 um), ~1.4 MOhm each with the model's
* width correction (Design failures, 8), ~0.4 uA.
xr_mo1  vdd vcmo vss rhigh w=0.5u l=441u
xr_mo2  vcmo vss vss rhigh w=0.5u l=441u
* Decoupling. vcasn: 12 pF; vcasp: 12 pF to vdd (sized against the quads' gate charge: see drv_qn,
* drv_qp; doubled with quad_p's gate area); the other rails 1 pF (26 um square) to their own
* rail, vbn_cm 0.49 pF (18 um); vcmo 1 pF to each rail.
xc_dcn  vcasn vss cap_cmim w=89u l=89u
xc_dcp  vcasp vdd cap_cmim w=89u l=89u
xc_dsk  vbn_sink vss cap_cmim w=26u l=26u
xc_dn2  vbn2 vss cap_cmim w=26u l=26u
xc_dsc  vbn_sc vss cap_cmim w=26u l=26u
xc_dtl  vbp_tail vdd cap_cmim w=26u l=26u
xc_dpc  vbp_pc vdd cap_cmim w=26u l=26u
xc_dcm  vbn_cm vss cap_cmim w=18u l=18u
xc_dm1  vcmo vdd cap_cmim w=26u l=26u
xc_dm2  vcmo vss cap_cmim w=26u l=26u
.ends bias
