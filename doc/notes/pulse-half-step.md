# Pulse bench at half its time step

We ran the pulse bench at tt twice, once at its own steps and once with every maximum time step halved (trim deck 25 ps to 12.5 ps, ring decks 10 ps to 5 ps). The sensor runs were left out of the second run.

- `signoff sim build/B2/siclo.toml pulse --corner tt --out build/B2/run-tt3`
- `signoff sim build/B2/siclo-half.toml pulse --corner tt --out build/B2/run-tt-half`, the same configuration with the command `python3 benches/pulse.py --step-scale 0.5 --no-sensor`

Both ran on the working tree on top of 5b515b3.

| Figure | Own step | Half step | Change |
|---|---|---|---|
| trim_step_max_ps | 22.96 | 22.96 | 0.00 |
| trim_step_min_ps | 21.08 | 21.01 | -0.07 |
| pulse_width_ps | 267.5 | 267.5 | 0.0 |
| replica delay, six points (ps) | 1753.9 to 2144.0 | 1752.5 to 2142.8 | -1.1 to -1.4 |
| divider delay, six points (ps) | 885.3 to 1243.4 | 884.3 to 1242.5 | -0.9 to -1.0 |
| replica minus divider delay (ps) | | | -0.2 to -0.4 |
| neutral_offset_ps | -45.9 | -39.5 | +6.4 |
| beta | 0.192 | 0.156 | -0.036 |
| aligning_code | 5.76 | 6.02 | +0.26 |
| trim_margin_ps | 130.2 | 136.2 | +6.0 |
| divider_slips | 0 | 0 | |

The figures read from edge times hold to about 1 ps. The replica and the divider delay both move by about 1 ps in the same direction, so the difference that sets the aligning delay moves by at most 0.4 ps.

The neutral point and beta do not hold. Both come from a straight line through the swept pulses near the neutral point, and at half the step the sweep's pulses landed at other positions (the first one 14 ps after the crossing instead of 32 ps before it). Where pulses of the two runs landed within 5 ps of each other, their phase steps agree within 0.5 ps (-17.4 and -17.9 ps near -153 ps). The phase step is far from linear within T/8 of the neutral point, so the fit depends on where the few pulses in that reach fall, and the 6.4 ps shift of the neutral point and the 0.036 shift of beta come from the sampling, not from the edge times. The aligning code, which rests on the neutral point, moved by a quarter of a code. A sweep with more pulses near the neutral point is needed before those two figures can be called accurate to 1 ps.
