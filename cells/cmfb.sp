* cmfb: continuous-time resistive common-mode feedback of sprquad. Two rhigh resistors, each with
* a MIM capacitor in parallel (a zero near 100 kHz for the CM loop), sense the output common mode
* at vcs; an NMOS pair compares it with VCMO; its diode-loaded side makes vctl, the gate of the
* OTA loads (mirror 1:5). Output CM up -> more current in the vcs side -> vctl down -> loads up ->
* O1 up -> both stage-2 outputs down: negative feedback. No stable wrong state: at either rail
* one side of the pair takes the whole tail (architecture, Start-up).
.subckt cmfb outp outn vcmo vctl vbn_cm vdd vss
* Sense: ~4.8 MOhm each (rhigh, 2941 squares of 0.5 um, with the model's width correction:
* Design failures, 8); loads each output with ~4.8 MOhm
* to the CM node, comparable to the stage-2 output resistance, costing ~6 dB of A0 at most.
xr_s_p  outp vcs vss rhigh w=0.5u l=1470u
xr_s_n  outn vcs vss rhigh w=0.5u l=1470u
* Parallel C: 400 fF each (zero at 1/(2 pi 4M 400f) ~ 100 kHz, below the CM crossover near
* 300 kHz; with Rz at 25 kOhm, 200 fF gave 53 deg of CM margin at fast_hot and 400 fF 58).
xc_s_p  vcs outp cap_cmim w=16.3u l=16.3u
xc_s_n  vcs outn cap_cmim w=16.3u l=16.3u
* Error pair, 1 uA a side: W/L = 8, weak inversion, so its gm (~Id / (n UT)) makes the output
* common-mode error 2 dI_load n UT / I_load, ~10 mV for a 10% error of the quad branch current
* (W/L = 0.5 in strong inversion left +89 mV at slow_cold: Design failures, 22). Vgs ~0.3 V
* leaves the tail ~0.24 V of Vds at 1.08 V, and the pair ~0.4 V below vctl.
xm_cp   vctl vcs ncm vss sg13_lv_nmos w=8u l=1u ng=2
xm_cr   nd  vcmo ncm vss sg13_lv_nmos w=8u l=1u ng=2
* Tail, 2 uA, mirror of the vbn_cm diode in bias (same size and current).
xm_ct   ncm vbn_cm vss vss sg13_lv_nmos w=0.8u l=3u
* vctl diode (on the sensing side), 10u/3u at ~1 uA: the OTA loads (32u/3u) carry ~3.2 uA at
* balance (ratio 3.2, the sinks' 19 uA less the pair's 16; the loads, in weak to moderate
* inversion, lose little to their 0.15-0.19 V of Vsd).
xm_cdl  vctl vctl vdd vdd sg13_lv_pmos w=10u l=3u
* Matching diode on the other side, for a balanced pair.
xm_cdr  nd   nd   vdd vdd sg13_lv_pmos w=10u l=3u
.ends cmfb
