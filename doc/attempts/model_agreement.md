# model_agreement

The row holds step_error_pct of the loop bench to 20 % at tt, ss and ff. After a 50 ps phase step of the reference in the transistor run, the model is started at that comparison from the run's own state on the corner's measured parameters, and the largest difference of the two records is taken as a share of the 50 ps step. Up to commit 689dbe0 it was taken as a share of the first error after the step (design note on the transistor run with a reference step).

## Current state

The row has no CI figure since the two-run form, because in CI the loop bench stops at its 24-minute time-out (CI of c86d82a, and the design review's CI run of 689dbe0). The latest runs outside CI miss it at ff.

| Corner | step_error_pct | Run |
|---|---|---|
| tt | 18.1 | `signoff sim` of the loop bench, commit 689dbe0, time-out raised to 120 minutes |
| tt | 18.1 | `signoff sim` of the loop bench, commit 1359b6d, primed start |
| ss | 12.0 | `signoff sim` of the loop bench, commit a577827 with the fitted divider of 163975c |
| ff | 14.2 | the same, commit a577827 with the fitted divider of 163975c |
| ff | 26.2 | hand run of the loop bench made for the design review, time-out raised (E3) |

The runs of 689dbe0, 1359b6d and a577827 used a scratch copy of signoff/siclo.toml with the loop time-out raised.

The design review (E3) traces the ff miss to β. The loop bench fits β as the secant of e[n+1] against e[n] from a pump-off run started 100 ps off, which read 0.388 at ff, while the pulse bench's slope at the neutral point read 0.291. Given 0.388, the model decays faster than the transistors (−0.8 against −4.8 ps five cycles after the step). The review (F3) also finds that the first error after the step moves with the rest error and the first pulse (25 to 75 ps), so one 6 ps mismatch can read 8 % or 24 %. Both fixes (β read as the pulse bench reads it, and a division by the 50 ps step) are not built yet.

## Attempts

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | model started at the second comparison from the transistor's own error, on design values of the pump currents, boost, R_P and C_I, with K_V on vp taken equal to K_V on vi | 5.9 % at tt, 45 % counted from the first comparison of another tt run (3.8 % from its second) | `signoff sim signoff/siclo.toml loop --corner tt --out build/E/run-tt-2` and `run-tt-1`, working tree on top of 0fe5a1a |
| 2 | the same comparison on the 32-cycle whole-core form | 7.0, 8.8 and 9.3 % at tt, ss and ff | CI run of commit f26f47e |
| 3 | model started at the step from the run's own state on measured parameters, transistor run from the presets | 2.4 % at tt | `signoff sim signoff/siclo.toml loop --corner tt --out build/loop-tt`, commit 51753ad |
| 4 | the same at ss, the transistor run repeated from the printed presets by a script outside the repository without the tool's start-up file | 66.0 % at ss | commit cfe934e with the tool's ss header and netlist |
| 5 | attempt 4 under the tool's start-up file | 10.4 % at ss | the same script and commit |
| 6 | transistor run from the settled state of the settling run | 2.9, 12.0 and 14.2 % at tt, ss and ff | `signoff sim signoff/siclo.toml loop --corner C`, commit a577827 with the fitted divider of 163975c |
| 7, not counted | a prime pulse on the reference before the search, and the governed settling deck | 18.1 % at tt | `signoff sim <scratch copy of signoff/siclo.toml with the loop time-out raised to 300 minutes> loop --corner tt --out build/loop-tt`, commit 1359b6d |

The comparison of attempts 1 and 2 was withdrawn by the design review (C3), because it hid the first comparison and used design values, so their figures do not judge the row.

In attempt 3 the error before the step was 10.3 ps and at the end −2.0 ps, and the model followed the transistor run within 0.6 ps from the step on. The ss loop bench of the same commit (`signoff sim signoff/siclo.toml loop --corner ss --out build/loop-ss`) printed its presets and was stopped at the start of its transistor run, because it would have passed the bench's 90-minute limit of the time on this machine, so attempt 4 repeated that run from the printed presets (rounded as printed, vi to 0.1 mV), with the pumps measured again for vp's rest. The ff loop bench of that commit was stopped during its free run to free a core and has no figures.

In attempt 4 the error before the step was 18.3 ps and at the end 12.2 ps. The transistor error rose through zero to 13.4 ps by cycle 11 and then fell by about 0.4 ps a cycle, while the model settled near the pump's zero (−2.3 ps) within 0.6 ps. The error before the step was already 20 ps above the pump's zero, so the run did not start at its equilibrium. Its script ran ngspice without the sign-off tool's start-up file, and the same oscillator deck at ss then ran 0.2 to 0.45 MHz slower in every band than under the tool, about 7 ps a cycle of drift at the preset. Under the start-up file (attempt 5) the row was met, with transistor_error_ps 5.48 and the error settling to −1.8 ps (29.1 CPU minutes), so the 66 % came from the mismatch of settings and not from the model.

Run 7 changed nothing aimed at this row and is not counted as an attempt at it. It placed the run at the settling run's final error, as attempt 6 did. With the prime the second comparison landed 0.5 ps from it, where before it was still 14 ps off, but in injected mode the first comparison read 42.6 ps off instead of 25.2. The model starts at the step from the run's own vi, vp and error, and it tracked the run less well after the larger kick. The cause of the injected first comparison is not measured. The prime reaches the pulse generator with inj_en set, so it also fires an injection pulse before the search, which the fallback runs never see.

| Run | Cycles 0 to 7 of the transistor run (ps) | step_error_pct |
|---|---|---|
| commit a577827, no prime | 21.34, 9.88, −25.93, −17.46, −11.09, −7.30, −4.90, −3.54 | 2.9 |
| commit 1359b6d, primed | 38.51, −3.53, −34.05, −22.22, −13.77, −8.46, −5.43, −3.74 | 18.1 |

Two recorded runs started the loop off its presets on the form of attempt 1 (working tree on top of 0fe5a1a). With vi 10 mV high at tt the bench printed 443.5 %, because the error at the second comparison was only 17 ps. With the trim one code late at ss it printed 7.0 % (doc/attempts/review-loop-records.md).

## Hand runs of the planned settling run

`signoff sim` of the loop bench at commit 46cebc8 (the planned, uncontinued settling run, beta by the pulse bench's method at the run's code, the transistor run with four unmoved cycles and the model started from its fitted rest), in an uncommitted copy of signoff/siclo.toml with the loop's time-out raised to 90 minutes, tt and ss side by side on a machine running 9 to 13 jobs on 8 cores.

step_error_pct, now a share of the 50 ps step with the model started from the run's fitted rest, read 20.9 % at tt (missed) and 3.0 % at ss. At tt the effective beta from the run's own decay after the step read 0.423 against the bench's 0.216, so the locked loop removes the error faster than the pulse alone does, and the model, which takes the bench's beta, falls behind. ff was not run. This counts as the row's first attempt on the new comparison.
