# jitter_fallback

The row holds the model bench's estimate of fallback random jitter, 10 kHz to 25 MHz rms, to 14 ps at every ratio. The inputs and convention are those of the injected estimate (doc/attempts/jitter_injected.md), with the pulse off.

## Current state

The row is missed at every corner. In the CI run of commit e70fcc2 the model bench read 48.9, 59.2 and 41.6 ps at tt, ss and ff, and `signoff sim signoff/siclo.toml model --corner tt` at commit 689dbe0 read 48.873 ps at tt. The same bias and V-to-I noise as in injected mode dominates, and the repair (design review C1) is not in the tree.

## Split by source before the repair

Nothing was changed in the circuits. This is the reference split for the repair of design review C1, from `make jitter MODE=fallback CORNER=tt` (run as `signoff sim benches/phase_noise.toml jitter --corner tt -D jitter_mode=fallback` in a clean clone of commit a8e82b1).

| N | Window end | Ring | Band mirror | Bias and V-to-I | R_P and proportional pump | Total (ps rms) |
|---|---|---|---|---|---|---|
| 12 | low | 1.027 | 1.349 | 48.622 | 4.641 | 48.873 |
| 12 | high | 1.131 | 1.216 | 45.893 | 4.056 | 46.102 |
| 16 | low | 1.047 | 1.318 | 47.946 | 4.534 | 48.190 |
| 16 | high | 1.161 | 1.182 | 45.017 | 3.938 | 45.220 |

## First model run

Nothing was changed in the circuits.

| Corner | Worst estimate (ps rms) |
|---|---|
| tt | 54.1 |
| ss | 75.1 |
| ff | 43.5 |

The V-to-I path's noise dominated (doc/notes/model-bias-noise.md). Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, working tree on top of 0fe5a1a. The CI run of commit f26f47e read 47.6, 64.8 and 38.1 ps at tt, ss and ff.

## Filtered tail gate in the V-to-I (withdrawn)

This candidate was withdrawn and is not in the tree, for the reason given in the fallback bandwidth record (doc/attempts/fallback_bandwidth.md). Its tail gates took the bias through a 2 MOhm poly resistor and about 19 pF, a corner near 4 kHz, and its vp input's gain followed I_v (design note "vtoi: bias noise reached the ring through the tail gates"). With it, in a working tree on top of f26f47e, the worst fallback estimates were 13.18 ps at tt, 17.13 ps at ss and 11.37 ps at ff. At ss the worst point carried a gain inflated by vbp settling, and with 40 ns gain segments the estimate was still 15.57 ps.

## Every edge counted, band mirror counted

No circuit was changed. The estimate now counts every output edge and the band mirror's devices, with the gains and pump currents read at each window end.

| Corner | Worst estimate (ps rms) |
|---|---|
| tt | 48.873 |
| ss | 59.196 |
| ff | 41.606 |

Runs: `signoff sim signoff/siclo.toml model --corner CORNER --out build/model-CORNER`, commit bf8fd5b at tt, and the same bench code as working trees on top of 0958ea1 at ss and 392ed29 at ff. The CI run of e70fcc2 read the same figures to the digit it gives (48.9, 59.2 and 41.6 ps).
