# fallback_bandwidth

The row holds the model bench's fallback closed-loop bandwidth between 1.2 and 3.0 MHz at every ratio, taken at its worst over N = 12, 14 and 16 and both ends of the control window.

## Current state

The row is met at every corner. With K_V on vp taken from the step on vp as the loop sees it in lock, the V-to-I's lag in the model, and C_I at 12.5 pF (design note on K_V on vp read with the tail copy following), the worst bandwidth over ratios and window ends is 1.595, 1.303 and 2.248 MHz at tt, ss and ff (ranges 1.595 to 1.792, 1.303 to 1.408 and 1.939 to 2.248 MHz), and the phase margin is 58.95, 59.67 and 56.27 degrees, on `signoff sim signoff/siclo.toml model --corner CORNER --out FOLDER` at tt, ss and ff, commit 96b0cca, hand runs on a machine running seven simulations. The model bench read C_I 12.43, 13.93 and 11.00 pF and C_P 0.602, 0.679 and 0.530 pF from the kit's model at those corners.

The state before:

The row is met at every corner since the vp pair runs in weak inversion on a copy of I_v (design review C4, DR16): the worst bandwidth over ratios and window ends is 1.999, 1.445 and 2.609 MHz at tt, ss and ff (ranges 1.779 to 1.999, 1.445 to 1.546 and 2.186 to 2.609 MHz), and the phase margin is 58.26, 56.60 and 58.57 degrees, on `signoff sim signoff/siclo.toml model --corner tt,ss,ff`, commit c2a211c. The ss margin is 1.6 degrees above its 55-degree limit. The first-cycle correction of transistors and model agrees within 1 % at ss and 7 % at ff but differs by 12 % at tt (14.4 against 12.7 %, fallback bench on commit c2a211c), so at tt the row does not yet stand on gains that the transistors confirm (pending item fallback-first-cycle, doc/attempts/model_agreement_fallback.md).


## The step gain, the lag and C_I

| Run | Commit | Change | Bandwidth (MHz) tt / ss / ff | Phase margin (deg) tt / ss / ff |
|---|---|---|---|---|
| model bench, hand runs | 6bf543e | K_V on vp from the step on vp and the V-to-I's lag in the model, C_I 10 pF | | 54.7 / 53.7 / 53.82, missed |
| model bench, hand runs, withdrawn | working tree on top of 5957b36 | R_P I_P 7 % higher through cp_prop's bias units (21 to 19) | | 56.84 / 55.76 / 56.13 |
| model bench, hand runs | 96b0cca | C_I 12.5 pF | 1.595-1.792 / 1.303-1.408 / 1.939-2.248 | 58.95 / 59.67 / 56.27 |

The cp_prop change was withdrawn and is not in the tree: the pump bench's rp_ip read 0.365 V at ss (commit e21595c), and 7 % more would leave its window of 0.2805 to 0.3795 V. That is a scaling, not a run.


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

## First model run

Nothing was changed in the circuits. The model bench measured K_V on vi and vp at both ends of the window, R_P I_P, R_P and the integral pump current at each corner, and took the worst bandwidth over the ratios and window ends.

| Corner | Worst bandwidth (MHz) | Range over ratios and ends (MHz) |
|---|---|---|
| tt | 2.954 | 1.977 to 2.954 |
| ss | 5.195 | 1.460 to 5.195 |
| ff | 3.926 | 2.637 to 3.926 |

The row was met at tt and missed at ss and ff, in both cases at the low end of the window, where K_V is highest (doc/notes/model-kv-window-end.md). Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, working tree on top of 0fe5a1a.

## Second run at tt

The V-to-I in the working tree changed between the two runs, and the model and the pumps did not. K_V rose by about 10% at both ends of the window (548 and 380 MHz/V on vi at N 16, against 498 and 344), and the worst bandwidth at tt went from 2.954 MHz to 3.473 MHz (N 14, low end), so the row was then missed at tt too. The phase margin was 66.4 degrees. Run: `signoff sim signoff/siclo.toml model --corner tt`, working tree on top of 0fe5a1a.

The CI run of commit f26f47e, with the fixed-tail V-to-I, read 3.473, 5.599 and 4.763 MHz at tt, ss and ff, with the phase margin at 66.38, 60.22 and 64.34 degrees.

## vp gain from a copy of I_v (withdrawn)

This candidate was withdrawn at the time, and came back with the bypass on vi_rst as attempt 1 of the repair above. It made the vp input of the V-to-I a weak-inversion pair whose tail was a copy of I_v, so that K_V on vp followed the ring current across the window (design note "vtoi: K_V on vp did not follow the ring current", which keeps its diff). The pumps were not changed. The loop bench read 16.0 ps at tt but 30.5 ps at ss with it, and that bench could not then tell a settled error from the undershoot while the start error was removed, so the candidate could not be judged and was held back.

With the candidate in a working tree on top of f26f47e the model bench read:

| Corner | Worst bandwidth (MHz) | Range over ratios and ends (MHz) | Worst phase margin (deg) |
|---|---|---|---|
| tt | 2.067 | 1.798 to 2.067 | 59.3 |
| ss | 4.514 | 1.239 to 4.514 | 60.0 |
| ff | 2.770 | 2.397 to 2.770 | 58.9 |

The row would have been met at tt and ff. At ss it was missed at one point only, N 16, band 4, low end of the window, where the model's 15 ns gain segment ended before vbp had settled from the preceding 0.5 V step of vi. A private copy of the model bench with 40 ns segments gave 1.335 to 1.428 MHz and 55.8 degrees at ss. Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, working tree on top of f26f47e with the candidate.

## Gains settled at their own operating points

No circuit was changed. The model bench now reads each gain from a transient of its own that starts at its operating point (design note "Model bench: gains read before the V-to-I had settled"), and takes the pump currents measured with vi at each end of the window for that end.

| Corner | Worst bandwidth (MHz) | Range over ratios and ends (MHz) | Worst phase margin (deg) |
|---|---|---|---|
| tt | 3.161 | 2.168 to 3.161 | 67.46 |
| ss | 2.290 | 1.625 to 2.290 | 68.93 |
| ff | 4.637 | 2.892 to 4.637 | 64.91 |

The settled gains bring ss inside the row. ff is missed at N 12, low end (K_V 478 and 515 MHz/V, 0.80 and 0.86 f_out per volt), and tt at N 12, low end of the window (K_V 377 MHz/V on vi and 394 on vp, 0.63 and 0.66 f_out per volt), with the fixed-tail V-to-I. Runs: `signoff sim signoff/siclo.toml model --corner CORNER --out build/model-CORNER`, commit bf8fd5b at tt, and the same bench code as working trees on top of 0958ea1 at ss and 392ed29 at ff. The CI run of e70fcc2 and the single-bench runs of a577827 and f7305f3 read the same figures.

## K_V on vp read on the whole core

No circuit was changed. The transistor fallback loop had corrected 1.2 to 1.5 times more in its first cycle than the model, so the model bench now reads K_V on vp on the whole core at the 800 MHz operating point and scales every band's gain on vp by its ratio to the bench's deck (note "K_V on vp in the whole core"). The ratio was 1.003 at tt and 0.999 at ss, so the row did not move.

| Corner | Worst bandwidth (MHz) | Range over ratios and ends (MHz) | Worst phase margin (deg) |
|---|---|---|---|
| tt | 3.174 | 2.175 to 3.174 | 67.45 |
| ss | 2.288 | 1.624 to 2.288 | 68.93 |

tt is still missed at N 12, low end of the window. ff was not run. Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, commit 857ded9.
