* quad_n: NMOS commutating quad at the fold nodes; the NMOS cascode pair of the OTA, made a
* Gilbert quad. Sources on fa/fb, drains on the first-stage outputs o1p/o1n, gates from drv_qn
* (swing VSS..VCASN; g1 high = straight: fa->o1p, fb->o1n; g2 high = crossed).
* Sizing: 5 uA a branch. Pair Vos(3 sigma) = 3 x sqrt(2) x 3.9 mV um / sqrt(W L) = 5.8 mV at
* W L = 8 um2, against the indirect term 2 f_chop Cp Vos / gm1 (<= 2.1 uV at Cp <= 350 fF) and
* the direct term g0 Vos / 2 gm1. With both devices the fold node's Cp is 84 fF at typ (noise
* bench), well inside the 350 fF bound. Vgs 0.31 V at 5.5 uA, typ: VCASN 0.516 V leaves the fold
* node at 0.21 V.
.subckt quad_n fa fb o1p o1n g1 g2 vss
xm_qn_ap o1p g1 fa vss sg13_lv_nmos w=8u l=1u ng=2
xm_qn_an o1n g2 fa vss sg13_lv_nmos w=8u l=1u ng=2
xm_qn_bn o1n g1 fb vss sg13_lv_nmos w=8u l=1u ng=2
xm_qn_bp o1p g2 fb vss sg13_lv_nmos w=8u l=1u ng=2
.ends quad_n
