# jitter_injected

The row holds the model bench's estimate of injected random jitter, 10 kHz to 25 MHz rms, to 9 ps at every ratio, with a stretch row at 7 ps. It is an estimate from the ring's ISF and the .noise of each block (single-sideband L(f), σ_t = √(2∫L df)/(2π f_out)).

## Current state

The row is met at every corner: 5.637, 5.741 and 4.324 ps at tt, ss and ff on `signoff sim signoff/siclo.toml model --corner CORNER --out FOLDER` at each corner, commit 96b0cca (hand runs), with K_V on vp from the step on vp, the V-to-I's lag and C_I 12.5 pF. The jitter bench now takes the same gains and lag, and `signoff sim benches/phase_noise.toml jitter --corner tt -D jitter_mode=inject` (`make jitter MODE=inject CORNER=tt`, commit fc765a4, 6.39 CPU minutes) reads the same 5.637 ps at its worst point, N 12 at the window's low end, split into ring 0.826, band mirror 1.039, bias and V-to-I 5.217 and R_P and proportional pump 1.674 ps; doc/phase_noise.png is that run's plot at N 16. Since the V-to-I's repair (design review C1, C4) it read 5.66, 6.05 and 4.32 ps at tt, ss and ff with the boost branch and cp_prop's cut in injected lock, on `signoff sim signoff/siclo.toml model --corner tt,ss,ff`, commit c2a211c. The stretch row (7 ps) is met too. The attempts that led there are below under "Repair of the V-to-I", and the earlier history follows them. The pulse, reference buffer, replica and integral pump noise are still left out of the estimate (pending item model-inputs).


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

This candidate was withdrawn at the time, for the reason given in the fallback bandwidth record (doc/attempts/fallback_bandwidth.md). Its tail gates took the bias through a 2 MOhm poly resistor and about 19 pF, a corner near 4 kHz, and its vp input's gain followed I_v (design note "vtoi: bias noise reached the ring through the tail gates"). With it, in a working tree on top of f26f47e, the worst injected estimates were 6.24 ps at tt, 10.32 ps at ss and 5.72 ps at ff. At ss the worst point, N 16, band 4, low end, carried a gain inflated by vbp settling, and with 40 ns gain segments the ss estimate was 6.43 ps. The filter's 40 µs settling outlasts the 16 settle cycles before band search (design review C1), so the repair must bypass it while vi_rst is set. It came back, with the bypass on vi_rst, as attempt 1 of the repair above.

## Every edge counted, beta measured, band mirror counted

No circuit was changed. The injected transfer now counts every output edge of the reference cycle, beta is measured at the corner by the pulse bench's method (0.221 at tt, 0.184 at ss, 0.304 at ff), and the band mirror's devices are a source of their own. All three raise the estimate, so these figures replace the earlier ones rather than improve on them. They are the ones in the current state above, and the CI run of e70fcc2 read 27.7, 32.4 and 22.9 ps with the same bench.
