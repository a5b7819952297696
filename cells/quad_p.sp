* quad_p: PMOS commutating quad at the load nodes; the PMOS load cascode pair, made a Gilbert
* quad, so the load mismatch is chopped too. Sources on la/lb, drains on o1p/o1n, gates from drv_qp
* (swing VCASP..VDD; g1 low = straight: la->o1p, lb->o1n; g2 low = crossed).
* Sizing: 5 uA a branch. Pair Vos(3 sigma) = 3 x sqrt(2) x 2.2 mV um / sqrt(W L) = 4.7 mV at
* W L = 4 um2; the load node's Cp is 35 fF at typ (noise bench). Vsg 0.56 V at typ: VCASP
* (VDD - 0.74 V) leaves the loads 0.18 V of Vsd (load node 1.022 V).
.subckt quad_p la lb o1p o1n g1 g2 vdd
xm_qp_ap o1p g1 la vdd sg13_lv_pmos w=4u l=1u ng=1
xm_qp_an o1n g2 la vdd sg13_lv_pmos w=4u l=1u ng=1
xm_qp_bn o1n g1 lb vdd sg13_lv_pmos w=4u l=1u ng=1
xm_qp_bp o1p g2 lb vdd sg13_lv_pmos w=4u l=1u ng=1
.ends quad_p
