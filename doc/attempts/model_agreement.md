# model_agreement

The row holds step_error_pct of the loop bench to 20 % at tt, ss and ff. After a 50 ps phase step of the reference in the transistor run, the model is started at that comparison from the run's own state on the corner's measured parameters, and the largest difference of the two records is taken as a share of the 50 ps step. Up to commit 689dbe0 it was taken as a share of the first error after the step (design note on the transistor run with a reference step).

## Current state

Met at every corner in the CI run of commit 50a0786 (`.ci/run` on a clean clone, README results table): step_error_pct 5.9, 2.6 and 4.2 % at tt, ss and ff, the same as the hand runs of commit e32a1b6 (ss on 99911f1) below. The model now reads the comparison of a pulse's own cycle from the step of the clock edge under the pulse, which launches fb, and the cycles after it from the ring's phase (design note on the model's pull after a 50 ps step). The CI figures of the landing commit are in the README's results table.

| Corner | step_error_pct | Run |
|---|---|---|
| tt | 5.9 | `signoff sim` of the loop bench, commit e32a1b6, time-out raised in a scratch copy (attempt 3 on the comparison of design review F3) |
| ss | 2.6 | the same on commit 99911f1 |
| ff | 4.2 | the same on commit e32a1b6 |
| tt, ss, ff | 19.3, 8.8, 26.1 | the same on commit 5bfa599 (attempt 2) |
| tt, ss | 20.9, 3.0 | the same on commit 46cebc8, tt again on 301d77e (attempt 1) |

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

## Second attempt on the new comparison: the measured phase response in the model

The miss at tt lies at the comparison where the reference moves: the transistor run removed 21.2 ps of the step there and the model's sine of slope β removed 10.8 ps, while from the next comparison on both records shrink by the same share a cycle (design note on the model's pull after a 50 ps step). Commit 5bfa599 adds a far walk past the neutral point to the loop bench's phase response and gives the model the measured steps in place of the sine. At tt (`signoff sim` with the loop time-out raised to 120 minutes in a scratch copy) the first pull of the model rose only from 10.8 to 11.6 ps, because the ring deck reads about 9 ps where the 50 ps step puts the pulse, and step_error_pct read 19.3 % against 20.9 % at commit 301d77e by the same command. The row is met at tt, but the cause of the transistor ring's larger first move is not found, so the margin is small. At ss the same commit read 8.8 % (3.0 % with the sine) and at ff 26.1 %, where the transistor loop removed 30.6 ps at the step comparison and the model 17.6 ps (effective β 0.618 against 0.400).

This is the second attempt on the comparison that design review F3 asked for. The rows of the table above were made on comparisons that were later withdrawn or changed (attempts 1 and 2 by review C3, the division by the first error after the step by F3).

## Third attempt on the new comparison: the clock edge under the pulse

The far walk's run showed that the clk1 edge of the crossing under a pulse moves about twice as far as the ring's phase, and that this edge is the one that launches fb, so the comparison of the pulse's own cycle reads the edge's step. Commit 99911f1 measures that step for every pulse of the phase response and gives it to the model, which moves its phase by the phase step and reads the pulse's own comparison from the clock step; commit e32a1b6 keeps the settling plan on the phase steps alone. The row read 5.9, 2.6 and 4.2 % at tt, ss and ff, and the model followed each transistor run within 3 ps from the step on (design note on the model's pull after a 50 ps step).
