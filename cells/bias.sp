* bias: cascoded bias from IREF (2 uA into iref)
.subckt bias iref vbp_tail vbp_pc vbn_sink vbn_sc vcasn vcasp vbn2 vbn_cm vcmi vcmo vdd vss
* MASTER
* Rc = 45k rppd (173 sq): vnc = vbn0 + 0.09 V on iref, the NMOS cascodes' gate
* Each sink and branch device keeps ~0.2 V of Vds, the cascodes' Vgs being ~0.11 V below the
* master's. 100k left the sinks 0.31 V and their cascodes 0.13 V, in the knee (loop_dm op, typ).
xr_c    iref vbn0 vss rppd w=1u l=173u
* 0.8u/4u at 2 uA: the sinks' density (8u/4u at 19 uA)
xm_m    vbn0 vbn0 vss vss sg13_lv_nmos w=0.8u l=4u
* Filters, 13k rppd (50 sq): ~12 MHz with the decaps
* vbn_sink and vbn2 from the master's gate (sinks 9.5x, stage-2 sinks 2.5x), vbn_sc from vnc
xr_sink vbn0 vbn_sink vss rppd w=1u l=50u
xr_n2   vbn0 vbn2 vss rppd w=1u l=50u
xr_sc   iref vbn_sc vss rppd w=1u l=50u

* NMOS BRANCHES
* 2 uA each, cascoded: master density, cascodes 3.2u/2u
xm_b1   k1 vbn0 vss vss sg13_lv_nmos w=0.8u l=4u
xm_b1c  vbp_tail iref k1 vss sg13_lv_nmos w=3.2u l=2u
xm_b2   k2 vbn0 vss vss sg13_lv_nmos w=0.8u l=4u
xm_b2c  vcasp iref k2 vss sg13_lv_nmos w=3.2u l=2u
* vcmi branch, no cascode: its drain sits at vcmi, 0.40 / 0.61 / 0.84 V at slow_cold / typ /
* fast_hot (loop_dm operating point)
xm_b3   vcmi vbn0 vss vss sg13_lv_nmos w=0.8u l=4u
* vbp_pc branch, no cascode
* At slow_cold vbp_pc is ~0.18 V, so this device leaves saturation and gives somewhat less than
* 2 uA; the replica's Vsg then falls a few mV.
xm_b4   vbp_pc vbn0 vss vss sg13_lv_nmos w=0.8u l=4u

* REPLICAS
* Diodes of the devices they bias, so each rail tracks process and temperature
* vbp_tail: the OTA tail (37.6u/2u + 37.6u/0.5u at 32 uA) at 1/16, self-cascode
xm_rta  nrt vbp_tail vdd vdd sg13_lv_pmos w=2u l=2u
xm_rtb  vbp_tail vbp_tail nrt vdd sg13_lv_pmos w=2u l=0.5u
* vcasp: diode 1.5u/2u at 2 uA, moderate inversion; bulk on vdd as in the quad
* Loads' Vsd = this Vsg less a quad_p device's (32u/2u at 3 uA, weak inversion): transistors only
* 0.168 / 0.154 / 0.181 V at typ / slow_cold / fast_hot, 0.178 and 0.185 V at ff / 85 C / 1.08
* and 1.32 V with slow passives (loop_dm operating points, extracted core)
* A 0.2 V drop on a 100k rppd followed the passives instead: 0.175 V with fast ones (loads' gds
* 0.84 uS) to 0.222 V with slow ones (quad_p 0.129 V of Vds at ff / 85 C; Design failures, 27
* and 40).
xm_rcp  vcasp vcasp vdd vdd sg13_lv_pmos w=1.5u l=2u
* vcmi: input device 70u/2u (seven 10 um fingers) at 2 uA under 125k rppd (481 sq), 0.25 V
* Pair 400u/2u at 16 uA, 1.4x denser: Vsg ~13 mV higher, the tail keeps ~0.24 V
* Bulk on source as in the pair
* At the pair's density (50u) the supply bench's operating point did not converge (Design
* failures, 42).
xr_cmi  vdd scmi vss rppd w=1u l=481u
xm_rcmi vcmi vcmi scmi scmi sg13_lv_pmos w=70u l=2u ng=7
* vbp_pc: pair cascode at its density (100u/1u at 16 uA -> 12.5u/1u at 2 uA), bulk on source
* 215k rppd (827 sq), 0.43 V: the pair's drains, ~0.18 V below its source (VDD - 0.25 V)
xr_pc   vdd npc vss rppd w=1u l=827u
xm_rpc  vbp_pc vbp_pc npc npc sg13_lv_pmos w=12.5u l=1u ng=2

* PMOS BRANCHES
* 1 uA into the vcasn replica: half the tail replica
xm_pa1  na1 vbp_tail vdd vdd sg13_lv_pmos w=1u l=2u
xm_pa2  vcasn vbp_tail na1 vdd sg13_lv_pmos w=1u l=0.5u
* 2 uA into the vbn_cm diode
xm_pb1  nb1 vbp_tail vdd vdd sg13_lv_pmos w=2u l=2u
xm_pb2  vbn_cm vbp_tail nb1 vdd sg13_lv_pmos w=2u l=0.5u
* vcasn: quad_n device at its density (16u/2u at ~3 uA -> 5.3u/2u at 1 uA); bulk on vss
* Source fr = k VDD + 1 uA Rth, k = 0.338, Rth = 40k
* fr 0.405 / 0.45 / 0.49 V at VDD 1.08 / 1.2 / 1.32 V
* Fold nodes there (>= 0.40 V at every corner), quad_n >= 0.15 V below O1, which follows VDD
* Resistor spread moves only the 40 mV term, +-4 mV
* Divider ~6.7 uA at 1.2 V
xm_rcn  vcasn vcasn fr vss sg13_lv_nmos w=5.3u l=2u
xr_ft   vdd fr vss rppd w=1u l=456u
xr_fb   fr vss vss rppd w=1u l=233u
* vbn_cm: the cmfb tail's size and current
xm_rcm  vbn_cm vbn_cm vss vss sg13_lv_nmos w=0.8u l=3u
* vcmo = VDD/2: rhigh 882 sq each, ~1.4M with the model's width correction (Design failures, 8),
* ~0.4 uA
xr_mo1  vdd vcmo vss rhigh w=0.5u l=441u
xr_mo2  vcmo vss vss rhigh w=0.5u l=441u

* DECOUPLING
* vcasn, vcasp: 12 pF against the quads' gate charge (>= 20x its share; drv_qn, drv_qp),
* vcasp doubled with quad_p's gate area
xc_dcn  vcasn vss cap_cmim w=89u l=89u
xc_dcp  vcasp vdd cap_cmim w=89u l=89u
* Other rails 1 pF to their own rail, vbn_cm 0.49 pF
xc_dsk  vbn_sink vss cap_cmim w=26u l=26u
xc_dn2  vbn2 vss cap_cmim w=26u l=26u
xc_dsc  vbn_sc vss cap_cmim w=26u l=26u
xc_dtl  vbp_tail vdd cap_cmim w=26u l=26u
xc_dpc  vbp_pc vdd cap_cmim w=26u l=26u
xc_dcm  vbn_cm vss cap_cmim w=18u l=18u
* vcmo: 1 pF to each rail
xc_dm1  vcmo vdd cap_cmim w=26u l=26u
xc_dm2  vcmo vss cap_cmim w=26u l=26u
.ends bias
