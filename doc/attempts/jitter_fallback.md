# jitter_fallback

The row holds the model bench's estimate of fallback random jitter, 10 kHz to 25 MHz rms, to 14 ps at every ratio. The inputs and convention are those of the injected estimate (doc/attempts/jitter_injected.md), with the pulse off.

## Current state

The row is met at every corner: 9.985, 10.895 and 9.314 ps at tt, ss and ff on `signoff sim signoff/siclo.toml model --corner CORNER --out FOLDER` at each corner, commit 96b0cca (hand runs). K_V on vp now comes from the step on vp as the loop sees it in lock, the model carries the V-to-I's lag, and C_I is 12.5 pF, so the fallback bandwidth fell to 1.595, 1.303 and 2.248 MHz and more of the ring's own noise is left (design note on K_V on vp read with the tail copy following). Since the V-to-I's repair (design review C1, C4) it read 9.58, 10.43 and 8.89 ps at tt, ss and ff on `signoff sim signoff/siclo.toml model --corner tt,ss,ff`, commit c2a211c. The attempts are below under "Repair of the V-to-I". The first of them missed at ss (14.34 ps), and the third is the one in the tree.


## Repair of the V-to-I

The tails of I_0 and of the vi pair take their gate through a 2 MOhm poly filter near 4 kHz, shorted while vi_rst is set, and the vp input is a weak-inversion pair on an unfiltered copy of I_v (design notes on the V-to-I's bias noise filter, its gain on vp, its tail sinks' noise and its filter's start-up). Each attempt ran the model bench at each corner (`signoff sim signoff/siclo.toml model --corner CORNER`) with cp_int's old boost of 3.9 and without cp_prop's cut.

| Attempt | Commit | Change | Injected (ps) tt / ss / ff | Fallback (ps) tt / ss / ff | Bandwidth (MHz) tt / ss / ff | Phase margin (deg) tt / ss / ff |
|---|---|---|---|---|---|---|
| 1 | 3315908 | the withdrawn candidate with the bypass on vi_rst | 7.585 / 7.941 / 6.462 | 13.036 / 14.337 / 12.013 | 1.876-2.088 / 1.478-1.573 / 2.370-2.798 | 60.46 / 58.23 / 61.30 |
| 2 | 3d8bc27 | the V-to-I at twice its current and width, the copy's mirror 20/4 um | 5.349 / 5.749 / 4.225 | 9.643 / 10.574 / 8.928 | 1.779-1.999 / 1.442-1.543 / 2.186-2.609 | 58.26 / 56.53 / 58.57 |
| 3 | 93ae533 | no MIM capacitor on the filter, for the bias start-up at ss | 5.292 / 5.643 / 4.224 | 9.576 / 10.443 / 8.890 | 1.779-1.999 / 1.442-1.543 / 2.186-2.609 | 58.26 / 56.53 / 58.57 |
| in the tree | c2a211c | attempt 3 with the boost branch of 14 and cp_prop cut to a quarter in injected lock | 5.662 / 6.050 / 4.317 | 9.576 / 10.434 / 8.889 | 1.779-1.999 / 1.445-1.546 / 2.186-2.609 | 58.26 / 56.60 / 58.57 |

The split by source at tt on attempt 2 (`signoff sim benches/phase_noise.toml jitter --corner tt -D jitter_mode=inject`, and `fallback`, commit d368d7c), worst point N 12 at the window's low end:

| Mode | Ring | Band mirror | Bias and V-to-I | R_P and proportional pump | Total (ps rms) |
|---|---|---|---|---|---|
| injected | 0.748 | 0.935 | 4.932 | 1.689 | 5.349 |
| fallback | 1.290 | 1.715 | 8.895 | 3.172 | 9.685 |

Within bias and V-to-I the tail sinks lead (51 nV/√Hz at vi at 1 MHz), then the vbp diode (31), the bias and vmid divider (17), the tail copy (12.6), the two input pairs (10 and 8) and the filter resistor (7.6). The jitter bench does not scale K_V on vp by the whole core's reading as the model bench does, so its fallback total is 9.685 ps where the model bench read 9.643.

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

This candidate was withdrawn at the time, for the reason given in the fallback bandwidth record (doc/attempts/fallback_bandwidth.md). Its tail gates took the bias through a 2 MOhm poly resistor and about 19 pF, a corner near 4 kHz, and its vp input's gain followed I_v (design note "vtoi: bias noise reached the ring through the tail gates"). With it, in a working tree on top of f26f47e, the worst fallback estimates were 13.18 ps at tt, 17.13 ps at ss and 11.37 ps at ff. At ss the worst point carried a gain inflated by vbp settling, and with 40 ns gain segments the estimate was still 15.57 ps. It came back, with the bypass on vi_rst, as attempt 1 of the repair above.

## Every edge counted, band mirror counted

No circuit was changed. The estimate now counts every output edge and the band mirror's devices, with the gains and pump currents read at each window end.

| Corner | Worst estimate (ps rms) |
|---|---|
| tt | 48.873 |
| ss | 59.196 |
| ff | 41.606 |

Runs: `signoff sim signoff/siclo.toml model --corner CORNER --out build/model-CORNER`, commit bf8fd5b at tt, and the same bench code as working trees on top of 0958ea1 at ss and 392ed29 at ff. The CI run of e70fcc2 read the same figures to the digit it gives (48.9, 59.2 and 41.6 ps).
