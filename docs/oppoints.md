# Operating points

The nodes that decide whether the quads stay in saturation (design review R7: every quad keeps
Vds >= 0.15 V, O1 - fold for quad_n and load - O1 for quad_p), at the three corners of the locked
file and at the crossing ff / 85 C / 1.08 V. Run: the operating point of the .ac benches' circuit
(benches/fixture.inc with the held phase, hold.inc, and the DC-only path, dcpath.inc), schematic,
no mismatch, with each corner's MOS, resistor and capacitor sections; the crossing uses the
fast_hot sections at 1.08 V. Volts.

| corner | VDD | T (C) | fold fa | O1 | load la | output CM | VDD/2 | quad_n Vds | quad_p Vds | VCASN | VCASP | VCMI (sp) | tail node |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1.20 | 27 | 0.212 | 0.461 | 1.022 | 0.605 | 0.600 | 0.249 | 0.561 | 0.516 | 0.464 | 0.592 | 0.940 |
| slow_cold | 1.08 | -20 | 0.186 | 0.511 | 0.936 | 0.587 | 0.540 | 0.325 | 0.425 | 0.565 | 0.308 | 0.389 | 0.815 |
| fast_hot | 1.32 | 85 | 0.248 | 0.412 | 1.111 | 0.632 | 0.660 | 0.164 | 0.699 | 0.471 | 0.634 | 0.818 | 1.070 |
| ff / 85 C / 1.08 V | 1.08 | 85 | 0.246 | 0.414 | 0.874 | 0.520 | 0.540 | 0.168 | 0.460 | 0.470 | 0.396 | 0.588 | 0.841 |

- quad_n has 0.164 V at fast_hot, the least: above the 0.15 V line, with 14 mV to spare. With
  the stage-2 device at W/L = 1 it had 0.084 V there (Design failures, 10).
- The sinks sit at 0.19 to 0.25 V of Vds, at the edge of saturation: their gds (10 uS at typ) is
  what makes the offset (Review table, R12).
- The tail keeps 0.25 to 0.27 V of Vsd at every corner (the VCMI replica).
- The output common mode misses VDD/2 by +47 mV at slow_cold and -28 mV at fast_hot (the cmfb
  mirror's systematic error): inside the start-up row's 50 mV, with little to spare at slow_cold.
