# Model: cp_prop's cut and the injected jitter estimate

In injected lock the logic sets prop_cut, and cp_prop then runs at a quarter of its current. The model bench reads the cut from the transistor pump as the ratio of R_P I_P with prop_cut set to that without, and the model's injected mode takes it. At tt the ratio is 0.2514 at vi = vmid and at both window ends.

The cut does what it was made for. The injected slow mode falls from 17.7 to 8.5 cycles and the boost needed falls from 6.04 to 3.55, so the measured boost of 3.8 to 3.9 is now enough at tt. The fallback figures do not move, since fallback never cuts.

The injected jitter estimate rises from 26.9 to 34.5 ps at N 12 (window low end). The bias and V-to-I share, which dominates, goes from 26.7 to 34.3 ps (28 %), and the ring, band mirror and proportional shares rise by 14 to 17 %. The cut lowers the proportional path's gain in injected lock, so the loop suppresses less of the noise that reaches the ring through the control path. The row was already missed before the cut (limit 9 ps).

Note that the proportional pump's own noise is still read with prop_cut low, so its share (3.45 ps) is an upper bound in injected lock.

The cut stays, because it waits for injected lock where the boosted integral path absorbs the step, and it lowers the boost that the slow mode needs by about a fifth. A V-to-I noise repair must therefore be judged with the cut in place.

## With the V-to-I's repair and the boost branch

With the filtered V-to-I, its weak-inversion vp pair and the boost branch of 14 (commit c2a211c), the cut costs far less, because the noise that reaches the ring through the control path is now small. The model bench reads:

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_inject_ps without the cut (commit 93ae533, boost 3.9) | 5.292 | 5.643 | 4.224 |
| jitter_inject_ps with the cut and the boost branch | 5.662 | 6.050 | 4.317 |
| slow_mode_cycles with the cut and the boost branch | 6.94 | 8.08 | 3.92 |

Runs: `signoff sim signoff/siclo.toml model --corner CORNER` on each commit.

| Figure (model bench, tt) | Without the cut (0c3a26d) | With the cut (37595dd) |
|---|---|---|
| prop_cut_ratio | not read | 0.2514 |
| slow_mode_cycles | 17.69 | 8.54 |
| boost_needed | 6.04 | 3.55 |
| jitter_inject_ps | 26.927 | 34.531 |
| jitter_fallback_ps | 47.196 | 47.196 |
| fallback_bw_mhz | 3.320 | 3.320 |
| lock_time_us | 9.32 | 9.32 |

At the other corners the cut reads 0.2588 at ss and 0.2475 at ff. At ss the slow mode is 8.08 cycles with a boost of 3.45 needed. At ff it is still 12.25 cycles, because β is 0.305 there and the boost needed is 4.45 against the 3.84 to 3.89 that cp_int gives, so at ff the cut alone does not bring the slow mode within 10 cycles.

| Figure (model bench, with the cut) | ss | ff |
|---|---|---|
| prop_cut_ratio | 0.2588 | 0.2475 |
| slow_mode_cycles | 8.08 | 12.25 |
| boost_needed | 3.45 | 4.45 |
| jitter_inject_ps | 39.723 | 27.932 |

Runs: `signoff sim signoff/siclo.toml model --corner tt`, on main at 0c3a26d and on 37595dd with `-j 2`, and `--corner ss` and `--corner ff` on 37595dd.
