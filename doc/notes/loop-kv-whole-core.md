# K_V on vp in the whole core

After the 50 ps step the transistor fallback loop corrected 1.2 to 1.5 times more in its first cycle than the model did, which pointed at K_V on vp being read low. The benches read it on decks that leave out part of the core, while the whole core runs 15 to 30 ps a cycle off the oscillator deck at the same vi. We now read the gain on the whole core as well.

## The reading

- Two runs of the whole core with injection and pumps off, alike except for a 3 µA test current into vp (about 57 mV across R_P). Each lasts 12 ns at the core's 10 ps step.
- The ring's frequency comes from its stage-1 crossings after 4 ns, and vp's mean over the same window. K_V on vp is the change of frequency over the change of vp. Both runs start from their own operating point, so what the start leaves unsettled cancels in the difference.
- fb's drift would give the same gain, but it needs about 100 ns a run. The ring's period needs ten nanoseconds.

In a 40 ns version of the two runs at tt (circuits of 689dbe0, which 21f1cb6 keeps) the reading moved by less than 0.3% between read windows of 4 to 12 ns and 20 to 40 ns. The model bench's 16 ns runs at tt and ss read within 0.1% of their full window over 4 to 12 ns.

## Where it is used

- The loop and fallback benches read the gain at vi_target_v and scale the oscillator deck's gains on vp at vi = vmid − 0.25 V and vmid + 0.25 V by the ratio of the whole core's reading to the deck's at the operating point. The model takes those two ends. K_V on vi at both ends comes from the same oscillator session, unscaled, because we have no whole-core reading of it.
- The model bench reads the whole core at the 800 MHz operating point and scales every band's gain on vp at both window ends by its ratio to the bench's own deck at the same vi.

## Results

| Run | Corner | K_V on vp, whole core (MHz/V) | Deck at the same point (MHz/V) | Ratio |
|---|---|---|---|---|
| `signoff sim signoff/siclo.toml model`, commit 857ded9 | tt | 425.9 | 424.5 | 1.003 |
| `signoff sim signoff/siclo.toml model`, commit 857ded9 | ss | 317.0 | 317.3 | 0.999 |
| `signoff sim signoff/siclo.toml fallback`, commit df11dd0 | tt | 424.3 | 421.0 | 1.008 |
| `signoff sim signoff/siclo.toml fallback`, commit df11dd0 | ss | 318.1 | 318.3 | 0.999 |

The fallback runs had their time-out raised in a scratch copy of the configuration, and the model bench at 857ded9 still ran its whole-core gain runs over 16 ns. The whole core's K_V on vp agrees with both decks within 0.8%. The model's proportional gain is therefore not low on K_V on vp, and the bandwidth rows hardly move:

| `signoff sim signoff/siclo.toml model` | fallback_bw_mhz | fallback_pm_deg |
|---|---|---|
| tt, 689dbe0 | 3.161 | 67.46 |
| tt, 857ded9 | 3.174 | 67.45 |
| ss, 857ded9 | 2.288 | 68.93 |

The tt bandwidth is set by N 12 at the window's low end and stays over its 3.0 MHz limit. With the gains at both window ends the fallback bench's step_error_pct read 15.9% at tt (17.1% at 689dbe0) and 30.4% at ss (30.6% in the CI run of 689dbe0), at commit df11dd0. The excess correction of the transistor loop has to come from somewhere other than K_V on vp.

## The proportional path in the transistor run

The fallback bench at tt on 689dbe0 (`signoff sim signoff/siclo.toml fallback --corner tt`, step_error_pct 17.1) writes vp and vi with the phase errors, so we integrated vp against its mean over the cycle before the step, fb edge to fb edge.

| Cycle after the step | Error change, step taken out (ps) | vp's share at 421 MHz/V (ps) | Rest (ps) |
|---|---|---|---|
| 1 | 11.44 | 8.69 | 2.75 |
| 2 | 11.33 | 8.00 | 3.33 |
| 3 | 9.16 | 5.88 | 3.28 |
| 4 | 7.08 | 3.94 | 3.14 |
| 5 | 5.63 | 2.34 | 3.29 |
| 6 | 4.04 | 1.07 | 2.97 |

- Over the first cycle vp's integral was 16.5 V·ps. R_P I_P times the 51.7 ps error times (1 − e^(−T/R_P C_P)) gives 16.6 V·ps, so the proportional pump delivers the charge that the model assumes.
- The rest is a steady 2.7 to 3.3 ps a cycle, about 150 ppm of frequency, which is there in the cycle before the step as well. The integral path adds only about 0.3 ps a cycle per 50 ps of error.

The model starts from vi and vp's residual alone, without that drift. Its distance from the transistor run grows from 2.4 ps at the step to 7.7 ps at cycle 12, so the 17.1% at tt comes mainly from this drift rather than from the proportional gain. A model started from the run's own frequency offset should remove it, and we have not run that.
