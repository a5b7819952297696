* hold.inc: held phase c1 = q1 = 1, c2 = q2 = 0, RS low, in place of clock.inc, for .op, .ac and .noise

* Digital supply, as in clock.inc
vddd vddd vdd_clean dc 0

* sg13g2_buf_1 output resistance, pull-up for a high phase, pull-down for a low one
* DC sweep of +-1 uA into the output, slope at 0 A, mos_tt 1.2 V 27 C: 1717 Ohm high (PMOS
* 1.12/0.13), 970 Ohm low (NMOS 0.74/0.13). slow_cold 2217 / 1207 Ohm, fast_hot 1312 / 955 Ohm;
* +-0.1 uA gives 1713 / 970 Ohm at typ.
r_hold_c1 c1 vddd 1717
r_hold_q1 q1 vddd 1717
r_hold_c2 c2 0 970
r_hold_q2 q2 0 970
r_hold_rs rs 0 970
