* quad_n: NMOS commutating quad at the fold nodes; the NMOS cascode pair of the OTA, made a
* Gilbert quad. Sources on the fold nodes fa/fb, drains on the first-stage outputs o1p/o1n, gates
* from drv_qn (swing VSS..VCASN; g1 high = straight: fa->o1p, fb->o1n; g2 high = crossed).
* Sizing: ~3 uA a branch. Pair Vos(3 sigma) = 3 x sqrt(2) x 3.9 mV um / sqrt(W L) = 2.9 mV at
* W L = 32 um2 (sprquad architecture, Budgets: <= 3 mV, so that the direct term g0 Vos / (2 gm1)
* and the indirect term 2 f_chop Cp Vos / gm1 each stay near 5 and 2 uV a node). W/L = 8 keeps it
* in weak inversion (small channel charge, so the fold node's Cp stays well inside 350 fF).
* L = 2 um; two 8 um fingers a device (shared drain).
.subckt quad_n fa fb o1p o1n g1 g2 vss
xm_qn_ap o1p g1 fa vss sg13_lv_nmos w=16u l=2u ng=2
xm_qn_an o1n g2 fa vss sg13_lv_nmos w=16u l=2u ng=2
xm_qn_bn o1n g1 fb vss sg13_lv_nmos w=16u l=2u ng=2
xm_qn_bp o1p g2 fb vss sg13_lv_nmos w=16u l=2u ng=2
.ends quad_n
