# jitter_injected

## First model run
Nothing was changed in the circuits. The estimate combines the ring's ISF and its .noise at 16 points of the cycle with the .noise of bias, V-to-I and band mirror referred to vi and the proportional filter's noise at vp. β is taken as 0.25, the low end of its range, because the model bench does not measure it. The pulse, reference buffer and replica paths and the integral pump's own noise are not in the estimate yet. The band is 10 kHz to 25 MHz and the convention single-sideband L(f), σ_t = √(2∫L df)/(2π f_out).

| Corner | Worst estimate (ps rms) |
|---|---|
| tt | 24.5 |
| ss | 38.6 |
| ff | 21.7 |

The V-to-I path's noise dominates (see doc/notes/model-bias-noise.md). Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, working tree on top of 0fe5a1a.

By source at tt, N 16 and the low end of the window, `make jitter MODE=inject CORNER=tt` gives 0.56 ps from the ring, 23.4 ps from bias, V-to-I and band mirror and 2.1 ps from R_P and the proportional pump (23.5 ps in all). doc/phase_noise.png is that run's plot.

## Filtered tail gate in the V-to-I (withdrawn)
This change was withdrawn and is not in the tree, for the reason given in the fallback bandwidth record. The tree's own figures, from the CI run of commit f26f47e, which has the fixed-tail V-to-I: 22.6, 34.1 and 20.0 ps at tt, ss and ff (model bench, estimate).

The V-to-I's tail gates are filtered near 4 kHz and the vp gain follows I_v (see the note "vtoi: bias noise reached the ring through the tail gates"). The worst injected estimates are 6.24 ps at tt, 10.32 ps at ss and 5.72 ps at ff, so the 9 ps row is met at tt and ff and the 7 ps stretch row as well. At ss the worst point is N 16, band 4, low end, where the model's gain segment ends before vbp has settled. With 40 ns gain segments the ss estimate is 6.43 ps. Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, working tree on top of f26f47e.

## 2026-12-23: every edge counted, beta measured, band mirror counted
No circuit was changed. The injected transfer now counts every output edge of the reference cycle, beta is measured at the corner by the pulse bench's method (0.221 at tt, 0.184 at ss, 0.304 at ff), and the band mirror's devices are a source of their own. All three raise the estimate, so these figures replace the earlier ones rather than improve on them.

| Corner | Worst estimate (ps rms) | Ring | Band mirror | Bias and V-to-I | R_P and proportional pump |
|---|---|---|---|---|---|
| tt | 27.647 | 0.71 | 0.88 | 27.46 | 3.01 |
| ss | 32.267 | 0.74 | 1.28 | 32.05 | 3.39 |
| ff | 22.967 | 0.66 | 0.81 | 22.79 | 2.61 |

The shares are those of the worst point (N 12, low end of the window). The bias and V-to-I path still dominates in this branch. Runs: `signoff sim signoff/siclo.toml model --corner CORNER --out build/model-CORNER`, commit bf8fd5b at tt, and the same bench code as working trees on top of 0958ea1 at ss and 392ed29 at ff.
