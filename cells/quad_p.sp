* quad_p: PMOS commutating quad, the load cascodes of the OTA, so the loads' mismatch is chopped
.subckt quad_p la lb o1p o1n g1 g2 vdd
* ~3 uA a branch; g1 low: la->o1p, lb->o1n; g2 low: crossed
* W L = 64 um2 for flicker, not Vos: pair Vos (3 sigma) = 3 sqrt(2) 2.2 mV um / sqrt(W L)
* = 1.2 mV. Each half period the pair's noise moves the load node, whose g0 (the load's gds,
* 0.57-0.78 uS) turns it into in-band current. At 32 um2 that direct term was 10.3 nV/rtHz at
* 1 Hz over gm1 alone at ff / 85 C / 1.08 V (noise bench, extracted core), the largest of the
* quads' terms; W = 32u halves its power.
* W/L = 16: weak inversion; the load node's Cp stays far inside 350 fF
* L = 2u; four 8 um fingers a device
xm_qp_ap o1p g1 la vdd sg13_lv_pmos w=32u l=2u ng=4
xm_qp_an o1n g2 la vdd sg13_lv_pmos w=32u l=2u ng=4
xm_qp_bn o1n g1 lb vdd sg13_lv_pmos w=32u l=2u ng=4
xm_qp_bp o1p g2 lb vdd sg13_lv_pmos w=32u l=2u ng=4
.ends quad_p
