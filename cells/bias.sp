* bias: cascoded bias of sprquad from the bench reference current IREF (2 uA into iref).
* IREF runs through Rc into the master diode: vbn0 (= vbn_sink) at its gate, vnc = vbn0 + IREF Rc
* above it, the gate of every branch cascode (a low-voltage cascode: branch Vds ~ 0.2 V).
* Each bias voltage is the gate of a diode that replicates the device it biases, so it tracks
* process and temperature:
*   vbp_tail  1/10 replica of the OTA tail (self-cascode), 2 uA
*   vbp2      replica of the stage-2 loads, 2 uA
*   vcasp     PMOS diode, Vsg 0.74 V at typ: the load nodes sit 0.18 V below VDD
*   vcasn     NMOS diode (0.4u/3u at 2 uA, 0.516 V at typ): the fold nodes sit at 0.19-0.25 V
*             and quad_n keeps >= 0.16 V of Vds under O1 at every corner (design review R7;
*             Operating points)
*   vbn_cm    replica of the cmfb tail
*   vcmi      replica of one input device at its density below a 0.25 V drop (I R): the tail keeps
*             0.25 V of Vsd at every corner
*   vcmo      VDD/2 from a rhigh divider
* Bias rails that the quad drivers switch carry MIM decoupling >= 20x the gate capacitance.
.subckt bias iref vbp_tail vbn_sink vcasn vcasp vbp2 vbn_cm vcmi vcmo vdd vss
* Master: 0.8u/3u at 2 uA, the sinks' geometry at 1/7.5 of their current.
xr_c    iref vbn0 vss rppd w=1u l=385u
xm_m    vbn0 vbn0 vss vss sg13_lv_nmos w=0.8u l=3u
* vbn_sink is the master's gate (the sinks are its 7.5x mirrors), through 13 kOhm (rppd, 50
* squares) that with the 1 pF decap filters the master's noise above 12 MHz.
xr_sink vbn0 vbn_sink vss rppd w=1u l=50u
* The iref pin itself is vnc = vbn0 + 2 uA x 100 kOhm (xr_c: rppd, 385 squares of 1 um).
* Cascoded NMOS branches, 2 uA each (master geometry, cascode 2u/1u).
xm_b1   k1 vbn0 vss vss sg13_lv_nmos w=0.8u l=3u
xm_b1c  vbp_tail iref k1 vss sg13_lv_nmos w=2u l=1u
xm_b2   k2 vbn0 vss vss sg13_lv_nmos w=0.8u l=3u
xm_b2c  vbp2 iref k2 vss sg13_lv_nmos w=2u l=1u
xm_b3   k3 vbn0 vss vss sg13_lv_nmos w=0.8u l=3u
xm_b3c  vcasp iref k3 vss sg13_lv_nmos w=2u l=1u
* vcmi branch: no cascode (its drain sits at vcmi, 0.15-0.3 V).
xm_b4   vcmi vbn0 vss vss sg13_lv_nmos w=0.8u l=3u
* Tail replica (1/10 of 20u/2u + 20u/0.5u), diode-connected: vbp_tail.
xm_rta  nrt vbp_tail vdd vdd sg13_lv_pmos w=2u l=2u
xm_rtb  vbp_tail vbp_tail nrt vdd sg13_lv_pmos w=2u l=0.5u
* Stage-2 load replica: 1.6u/2u at 2 uA (loads 4u/2u at 5 uA).
xm_r2   vbp2 vbp2 vdd vdd sg13_lv_pmos w=1.6u l=2u
* vcasp diode: 0.8u/3u at 2 uA, Vsg 0.74 V at typ.
xm_rcp  vcasp vcasp vdd vdd sg13_lv_pmos w=0.8u l=3u
* vcmi: 125 kOhm rppd (481 squares of 1 um) gives 0.25 V at 2 uA; input-device replica 16u/0.5u
* at 2 uA (the pair: 80u/0.5u at 10 uA), bulk on its source as in the pair.
xr_cmi  vdd scmi vss rppd w=1u l=481u
xm_rcmi vcmi vcmi scmi scmi sg13_lv_pmos w=16u l=0.5u ng=2
* PMOS branches from vbp_tail (tail replicas, 2 uA each) into the NMOS diodes.
xm_pa1  na1 vbp_tail vdd vdd sg13_lv_pmos w=2u l=2u
xm_pa2  vcasn vbp_tail na1 vdd sg13_lv_pmos w=2u l=0.5u
xm_pb1  nb1 vbp_tail vdd vdd sg13_lv_pmos w=2u l=2u
xm_pb2  vbn_cm vbp_tail nb1 vdd sg13_lv_pmos w=2u l=0.5u
* vcasn diode: 0.4u/3u at 2 uA, 0.516 V at typ (1u/2u gave 0.379 V and fold nodes at 0.11 V).
xm_rcn  vcasn vcasn vss vss sg13_lv_nmos w=0.4u l=3u
* vbn_cm diode: the cmfb tail's size and current.
xm_rcm  vbn_cm vbn_cm vss vss sg13_lv_nmos w=0.8u l=3u
* vcmo = VDD/2: two rhigh of 1.2 MOhm (882 squares: 441 um of 0.5 um), 0.5 uA.
xr_mo1  vdd vcmo vss rhigh w=0.5u l=441u
xr_mo2  vcmo vss vss rhigh w=0.5u l=441u
* Decoupling. vcasn: 3 pF (>= 20 x ~140 fF of quad_n gate per switched net); vcasp: 2 pF to vdd
* (>= 20 x ~70 fF); the other gate rails 1 pF to their own rail; vcmo 1 pF to each rail.
xc_dcn  vcasn vss cap_cmim w=45u l=45u
xc_dcp  vcasp vdd cap_cmim w=37u l=37u
xc_dsk  vbn_sink vss cap_cmim w=26u l=26u
xc_dtl  vbp_tail vdd cap_cmim w=26u l=26u
xc_db2  vbp2 vdd cap_cmim w=26u l=26u
xc_dcm  vbn_cm vss cap_cmim w=18u l=18u
xc_dm1  vcmo vdd cap_cmim w=26u l=26u
xc_dm2  vcmo vss cap_cmim w=26u l=26u
.ends bias
