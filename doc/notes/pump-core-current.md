# Pumps: the V-to-I core alone moved R_P I_P out of its row

Both pumps used to take their 10 µA from the poly reference, whose current is vmid across a poly resistor and so follows the supply. The plan takes them from the V-to-I core instead, whose current is set by poly resistors like R_P and rises about 35 % from −40 to 105 °C. That rise is meant to cancel the weak-inversion vp pair's 1/T in the loop gain.

With both pumps on two core units the pump bench read R_P I_P of 0.324 V at tt, 0.385 V at ss (105 °C) and 0.269 V at ff (−40 °C). The rp_ip row holds 0.33 V within 15 % (0.2805 to 0.3795 V), so ss and ff both missed. The row is only 1.35 times wide from end to end, and the core alone spans 1.43 times between the hot and cold corners.

Each pump now takes one core unit (5 µA at 27 °C) and half a poly unit (5 µA) on the same input. The poly share falls slightly where the core rises, because the hot corner is also the low supply. I_I / I_P stays fixed, since both pumps take the same mix.

| Pump input | rp_ip tt (V) | rp_ip ss (V) | rp_ip ff (V) |
|---|---|---|---|
| Poly reference alone (CI run of a8e82b1) | 0.326 | 0.308 | 0.345 |
| Two core units | 0.324 | 0.385 | 0.269 |
| One core unit and half a poly unit | 0.343 | 0.365 | 0.325 |

Runs: `signoff sim signoff/siclo.toml pump --corner CORNER` on working trees on top of a8e82b1, before the boost branch. The mix keeps a rise of 12 % from ff to ss in R_P I_P against the 1.6 times fall of a weak-inversion pair's gm over the same span, so the rest of the 1/T stays in the loop gain and shows in the fallback bandwidth at ff.
