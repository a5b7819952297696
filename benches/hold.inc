* hold.inc: the held phase c1 = q1 = 1, c2 = q2 = 0 for .op, .ac and .noise benches
* (design review R8: those analyses see only the operating point, so the phase is tied, not
* clocked). Use it instead of clock.inc; it defines the same nodes c1 c2 q1 q2 and vddd.
* Needs from the bench: .param vdd and the node vdd_clean (fixture.inc). No logic, no kit cells.
*
* Each phase node sees the output resistance of the kit buffer that drives it in clock.inc
* (sg13g2_buf_1): pull-up for a high phase, pull-down for a low one. Measured by a DC sweep of
* +-1 uA into the output of sg13g2_buf_1 with its input at vdd (high) or 0 (low), slope at
* 0 A, mos_tt, 1.2 V, 27 C: 1717 ohm high (PMOS 1.12/0.13), 970 ohm low (NMOS 0.74/0.13).
* (The same deck at slow_cold, mos_ss 1.08 V -20 C: 2217 / 1207 ohm; at fast_hot, mos_ff
* 1.32 V 85 C: 1312 / 955 ohm; +-0.1 uA gives 1713 / 970 ohm at typ.)

* Digital supply, as in clock.inc.
vddd vddd vdd_clean dc 0

r_hold_c1 c1 vddd 1717
r_hold_q1 q1 vddd 1717
r_hold_c2 c2 0 970
r_hold_q2 q2 0 970
