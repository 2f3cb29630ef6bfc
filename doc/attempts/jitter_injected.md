# jitter_injected

The row holds the model bench's estimate of injected random jitter, 10 kHz to 25 MHz rms, to 9 ps at every ratio, with a stretch row at 7 ps. It is an estimate from the ring's ISF and the .noise of each block (single-sideband L(f), σ_t = √(2∫L df)/(2π f_out)).

## Current state

The row is missed at every corner. In the CI run of commit e70fcc2 the model bench read 27.7, 32.4 and 22.9 ps at tt, ss and ff, and `signoff sim signoff/siclo.toml model --corner tt` at commit 689dbe0 read 27.663 ps at tt. Noise of the bias core and the V-to-I dominates. The tails' filter below 10 kHz that the design review asks for (C1) is a circuit repair and is not in the tree. The candidate filter that was tried is withdrawn (below).

At the worst point (N 12, low end of the window) the shares at each corner are:

| Corner | Worst estimate (ps rms) | Ring | Band mirror | Bias and V-to-I | R_P and proportional pump |
|---|---|---|---|---|---|
| tt | 27.647 | 0.71 | 0.88 | 27.46 | 3.01 |
| ss | 32.267 | 0.74 | 1.28 | 32.05 | 3.39 |
| ff | 22.967 | 0.66 | 0.81 | 22.79 | 2.61 |

Runs: `signoff sim signoff/siclo.toml model --corner CORNER --out build/model-CORNER`, commit bf8fd5b at tt, and the same bench code as working trees on top of 0958ea1 at ss and 392ed29 at ff.

## Split by source before the repair

Nothing was changed in the circuits. This is the reference split for the repair of design review C1, from `make jitter MODE=inject CORNER=tt` (run as `signoff sim benches/phase_noise.toml jitter --corner tt -D jitter_mode=inject` in a clean clone of commit a8e82b1). β was 0.221, measured at the corner.

| N | Window end | Ring | Band mirror | Bias and V-to-I | R_P and proportional pump | Total (ps rms) |
|---|---|---|---|---|---|---|
| 12 | low | 0.707 | 0.882 | 27.476 | 3.009 | 27.663 |
| 12 | high | 0.729 | 0.734 | 23.788 | 2.432 | 23.934 |
| 16 | low | 0.714 | 0.851 | 26.736 | 2.905 | 26.916 |
| 16 | high | 0.737 | 0.700 | 22.876 | 2.318 | 23.016 |

Bias and V-to-I carry all but 0.2 ps of the total, and R_P with the proportional pump is the next source, above its injected budget of 2 ps.

## First model run

Nothing was changed in the circuits. The estimate combined the ring's ISF and its .noise at 16 points of the cycle with the .noise of bias, V-to-I and band mirror referred to vi and the proportional filter's noise at vp. β was taken as 0.25, the low end of its range, because the model bench did not measure it. The pulse, reference buffer and replica paths and the integral pump's own noise are not in the estimate yet (pending row model-inputs).

| Corner | Worst estimate (ps rms) |
|---|---|
| tt | 24.5 |
| ss | 38.6 |
| ff | 21.7 |

Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, working tree on top of 0fe5a1a. By source at tt, N 16 and the low end of the window, `make jitter MODE=inject CORNER=tt` gave 0.56 ps from the ring, 23.4 ps from bias, V-to-I and band mirror and 2.1 ps from R_P and the proportional pump (23.5 ps in all). doc/phase_noise.png is that run's plot.

The CI run of commit f26f47e read 22.6, 34.1 and 20.0 ps at tt, ss and ff.

## Filtered tail gate in the V-to-I (withdrawn)

This candidate was withdrawn and is not in the tree, for the reason given in the fallback bandwidth record (doc/attempts/fallback_bandwidth.md). Its tail gates took the bias through a 2 MOhm poly resistor and about 19 pF, a corner near 4 kHz, and its vp input's gain followed I_v (design note "vtoi: bias noise reached the ring through the tail gates"). With it, in a working tree on top of f26f47e, the worst injected estimates were 6.24 ps at tt, 10.32 ps at ss and 5.72 ps at ff. At ss the worst point, N 16, band 4, low end, carried a gain inflated by vbp settling, and with 40 ns gain segments the ss estimate was 6.43 ps. The filter's 40 µs settling outlasts the 16 settle cycles before band search (design review C1), so the repair must bypass it while vi_rst is set.

## Every edge counted, beta measured, band mirror counted

No circuit was changed. The injected transfer now counts every output edge of the reference cycle, beta is measured at the corner by the pulse bench's method (0.221 at tt, 0.184 at ss, 0.304 at ff), and the band mirror's devices are a source of their own. All three raise the estimate, so these figures replace the earlier ones rather than improve on them. They are the ones in the current state above, and the CI run of e70fcc2 read 27.7, 32.4 and 22.9 ps with the same bench.
