* quad_n: NMOS commutating quad, the fold-node cascodes of the OTA
.subckt quad_n fa fb o1p o1n g1 g2 vss
* ~3 uA a branch; g1 high: fa->o1p, fb->o1n; g2 high: crossed
* W L = 32 um2: pair Vos (3 sigma) = 3 sqrt(2) 3.9 mV um / sqrt(W L) = 2.9 mV
* Under 3 mV the direct and indirect offset terms stay near 5 and 2 uV a node
* W/L = 8: weak inversion, little channel charge, so the fold node's Cp stays well inside 350 fF
* L = 2u; two 8 um fingers a device, shared drain
xm_qn_ap o1p g1 fa vss sg13_lv_nmos w=16u l=2u ng=2
xm_qn_an o1n g2 fa vss sg13_lv_nmos w=16u l=2u ng=2
xm_qn_bn o1n g1 fb vss sg13_lv_nmos w=16u l=2u ng=2
xm_qn_bp o1p g2 fb vss sg13_lv_nmos w=16u l=2u ng=2
.ends quad_n
