# R_P I_P on the pump bench

The rp_swapped fault (R_P drawn with width and length swapped, about 20 Ohm) used to be caught by the fallback phase margin of the model bench. That reran the whole model bench at three corners, 15 to 43 CPU minutes. The pump bench now prints R_P I_P, and the fault aims at its row, rp_ip, which costs one pump deck a corner.

## Measurement

The pump deck holds vp with a source, so R_P is read from that source's current as it moves vp 50 mV either side of the filter's bottom node, against the voltage across R_P itself. The pump's own current cancels between the two points. I_P is the mean of the up and dn currents, each held on by a short transient in which one PFD input rises and the other never does. The vmid buffer's offset current through R_P is read before the edge and taken off. Both added steps cost about 8 s of CPU a corner.

The row takes 0.33 V within 15 % (0.2805 to 0.3795 V), the product and the spread over process that the architecture's Loop section gives.

| Figure | tt | ss | ff | tt, R_P swapped | ss, R_P swapped | ff, R_P swapped |
|---|---|---|---|---|---|---|
| r_p_kohm | 16.021 | 18.771 | 13.499 | 0.0197 | 0.0228 | 0.0168 |
| i_prop_ua | 20.335 | 16.417 | 25.570 | 20.345 | 16.421 | 25.591 |
| rp_ip_v | 0.3258 | 0.3082 | 0.3452 | 0.00040 | 0.00037 | 0.00043 |
| prop_gain_ua | 22.066 | 17.431 | 28.331 | 22.066 | 17.378 | 28.353 |
| rp_ip row | met | met | met | missed | missed | missed |

Runs: `signoff sim signoff/siclo.toml pump --corner CORNER` on the working tree on top of 689dbe0, and the same in a scratch copy with `faults/cp_prop_rp_swapped.patch` applied by `patch -p1`. The existing rows did not move on the correct circuit (pump_zero -4.88, -4.29 and -4.27 ps).

## Findings

- R_P alone spreads from 13.5 to 18.8 kOhm over the corners, -16 % and +17 %. Its product with I_P stays within -7 % and +5 % of 0.33 V, because I_P comes from a core set by poly resistors too.
- The proportional pump's charge per second of fb lateness at equal edges (prop_gain_ua) is 6 to 11 % above its held current. We have not traced the cause. The pulses overlap for only 210 to 425 ps (overlap_ps), so the current at their end may not have settled. The loop sees the charge gain, not the held current.
- The model bench's r_p_kohm (19.08, 23.04 and 15.68 kOhm) is read from vp against vmid, so it holds the vmid buffer's output resistance of 2.2 to 4.3 kOhm besides R_P. Its rp_ip_v (0.389 V at tt) is therefore not the product that the rp_ip row checks.
