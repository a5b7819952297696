* cmfb: resistive common-mode feedback
.subckt cmfb outp outn vcmo vctl vbn_cm vdd vss
* Sense: rhigh 2941 sq, ~4.8M each with the model's width correction (Design failures, 8)
* Comparable to stage 2's output resistance: up to ~6 dB of A0
xr_s_p  outp vcs vss rhigh w=0.5u l=1470u
xr_s_n  outn vcs vss rhigh w=0.5u l=1470u
* 400 fF across each: zero near 100 kHz, below the CM crossover near 300 kHz
* CM margin at fast_hot with Rz at 25k: 53 deg with 200 fF, 58 deg with 400 fF
xc_s_p  vcs outp cap_cmim w=16.3u l=16.3u
xc_s_n  vcs outn cap_cmim w=16.3u l=16.3u
* Error pair, 1 uA a side: W/L = 8, weak inversion
* gm ~ Id / (n UT): CM error 2 dI_load n UT / I_load, ~10 mV for a 10% branch current error
* W/L = 0.5 in strong inversion left +89 mV at slow_cold (Design failures, 22)
* Vgs ~0.3 V: the tail keeps ~0.24 V at 1.08 V, the pair ~0.4 V below vctl
* At either rail one side takes the whole tail, so no wrong state is stable.
xm_cp   vctl vcs ncm vss sg13_lv_nmos w=8u l=1u ng=2
xm_cr   nd  vcmo ncm vss sg13_lv_nmos w=8u l=1u ng=2
* Tail, 2 uA: the vbn_cm diode's size
xm_ct   ncm vbn_cm vss vss sg13_lv_nmos w=0.8u l=3u
* vctl diode, sensing side, 10u/3u at ~1 uA
* Mirror 1:3.2 into the OTA loads (32u/3u): ~3.2 uA, the sinks' 19 less the pair's 16
* The loads, weak to moderate inversion, lose little to their 0.15-0.19 V of Vsd
* Output CM up: vctl down, loads up, O1 up, both outputs down
xm_cdl  vctl vctl vdd vdd sg13_lv_pmos w=10u l=3u
* Matching diode, for a balanced pair
xm_cdr  nd   nd   vdd vdd sg13_lv_pmos w=10u l=3u
.ends cmfb
