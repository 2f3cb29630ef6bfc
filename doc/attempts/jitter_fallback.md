# jitter_fallback

## First model run
Nothing was changed in the circuits. The inputs and convention are those of the injected estimate (doc/attempts/jitter_injected.md), with the pulse off.

| Corner | Worst estimate (ps rms) |
|---|---|
| tt | 54.1 |
| ss | 75.1 |
| ff | 43.5 |

The V-to-I path's noise dominates (see doc/notes/model-bias-noise.md). Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, working tree on top of 0fe5a1a.

## Filtered tail gate in the V-to-I (withdrawn)
This change was withdrawn and is not in the tree, for the reason given in the fallback bandwidth record. The tree's own figures, from the CI run of commit f26f47e, which has the fixed-tail V-to-I: 47.6, 64.8 and 38.1 ps at tt, ss and ff (model bench, estimate).

The V-to-I's tail gates now take the bias through a 2 MOhm poly resistor and about 19 pF, a corner near 4 kHz, and the vp input's gain follows I_v (see the note "vtoi: bias noise reached the ring through the tail gates"). The worst fallback estimates are 13.18 ps at tt, 17.13 ps at ss and 11.37 ps at ff, so the row is met at tt and ff. At ss the worst point carries a gain inflated by vbp settling, and with 40 ns gain segments the estimate is still 15.57 ps. Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, working tree on top of f26f47e.

## 2026-12-23: every edge counted, band mirror counted
No circuit was changed. The estimate now counts every output edge and the band mirror's devices, with the gains and pump currents read at each window end (see the injected estimate's entry of the same day).

| Corner | Worst estimate (ps rms) |
|---|---|
| tt | 48.873 |
| ss | 59.196 |
| ff | 41.606 |

Runs: `signoff sim signoff/siclo.toml model --corner CORNER --out build/model-CORNER`, commit bf8fd5b at tt, and the same bench code as working trees on top of 0958ea1 at ss and 392ed29 at ff.
