* sreset: fast-start path from each summing node to VCMI while RS is high
.subckt sreset sp sn vcmi rs vdd vss
* DRIVER
* One driver for both switches, so their gates see the same edges and their charges differ by
* mismatch alone
* Minimum inverters: four gates of 0.5-1 um and RS is static after the start
xm_i1n rs_b rs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_i1p rs_b rs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_i2n rs_t rs_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_i2p rs_t rs_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* RESISTORS
* 100 kOhm in parallel with Rb: tau ~2.4 us on the summing nodes' 24 pF with the loop closed
* rppd w = 1u, 7 bends, as cnet's Rfb (106 kOhm at 50.51 um segments)
* On the summing-node side, so the switches' charge reaches sp/sn through 100 kOhm
xr_p sp xp vss rppd w=1.0u l=47.6u b=7
xr_n sn xn vss rppd w=1.0u l=47.6u b=7

* SWITCHES
* Transmission gates: VCMI spans 0.41-0.84 V over the corners, too high for an NMOS alone at
* fast_hot and too low for a PMOS alone at slow_cold
* Minimum size: Ron of a few kOhm against 100 kOhm, least charge and leakage on xp/xn
xm_sp_n xp rs_t vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_sp_p xp rs_b vcmi vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_sn_n xn rs_t vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_sn_p xn rs_b vcmi vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sreset
