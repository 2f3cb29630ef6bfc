# model_agreement_fallback

The row holds step_error_pct of the fallback bench to 20 % at tt, ss and ff. The fallback loop runs on transistors with four unmoved reference cycles, the first of which is not used, and then the reference 50 ps late. The model starts at the step from the run's rest, fitted through the model's own cycle map over the unmoved cycles after the first, and step_error_pct is the largest difference of the two records as a share of the 50 ps step.

## Current state

Met at every corner, and the first cycle's correction of transistors and model now agrees within 10 % at every corner. With K_V on vp read from a step on vp as the loop sees it in lock (the tail copy's gate unmoved), the V-to-I's lag in the model and C_I at 12.5 pF (design note on K_V on vp read with the tail copy following), `signoff sim signoff/siclo.toml fallback --corner CORNER --out FOLDER` at tt, ss and ff on commit 96b0cca, the three corners side by side with nothing else running, reads step_error_pct 4.1, 2.7 and 5.3 % and first-cycle corrections of 10.5 against the model's 11.4 % at tt (8 % apart), 7.1 against 7.5 % at ss (5 %) and 15.6 against 15.6 % at ff. The runs started 0.52, 1.71 and 0.51 ps from their target, with first_replica_excess_ps 1.73, 3.93 and 1.45 ps; lock_error_ps read 6.39, 6.56 and 7.16, count_errors 0, spur_dbc −76.98, −72.67 and −77.78 and power_mw 6.150, 6.386 and 6.079. The bench took 14.88, 15.41 and 17.35 CPU minutes (transistor run 9.85, 10.43 and 11.08; lag run 0.80, 0.78 and 1.14), over its aim of 15 at ss and ff (pending item cpu-shares). The pending item fallback-first-cycle is closed by these runs.

The state before attempt 3, on commit acac4b1:

Met at every corner. With the transistor runs starting divn a whole count before its first fb edge and vrr at the free run's value (commit acac4b1, `signoff sim signoff/siclo.toml fallback --corner CORNER --out FOLDER` at tt, ss and ff), step_error_pct reads 4.5, 3.8 and 5.2 %. The start is now clean, with the first comparison 0.3, 1.6 and 0.6 ps from its target and first_replica_excess_ps 1.73, 3.93 and 1.45 ps. The first cycle's correction reads 10.7 against the model's 12.8 % at tt, 7.2 against 8.4 % at ss and 15.8 against 17.7 % at ff, so the transistor loop now corrects 16, 14 and 11 % less than the model at every corner, outside the issue's 10 %. The gap is systematic, where before it changed sign from corner to corner with the disturbed start. The fallback bandwidth and phase margin rows therefore do not yet stand on the transistor run's gains (pending item fallback-first-cycle). The bench took 12.53, 12.40 and 14.04 CPU minutes, within its aim of 15.

| Attempt on the first cycle | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | V-to-I repair, boost branch and cp_prop's cut | 14.4 against 12.7 | 8.3 against 8.4 | 16.5 against 17.7 | `signoff sim signoff/siclo.toml fallback --corner tt,ss,ff`, commit c2a211c |
| 2 | divn started a whole count before its first fb edge and vrr at the free run's value, so the first placed reference meets a settled replica (design note on the prime's clearance) | 10.7 against 12.8 | 7.2 against 8.4 | 15.8 against 17.7 | `signoff sim signoff/siclo.toml fallback --corner CORNER --out FOLDER`, commit acac4b1 |
| between 2 and 3 | the V-to-I's lag (a pole and a delay read from a 40 mV step on vp) in the model, K_V on vp still from the gain runs | 10.7 against 12.4 | 7.2 against 7.9 | 15.8 against 17.4 | the same command, commit 14813bb |
| 3 | K_V on vp taken from the same step, which the tail copy does not follow, as in lock (0.930, 0.953 and 0.902 of the gain runs' reading) | 10.6 against 11.6 | 7.2 against 7.6 | 15.8 against 15.8 | the same command, commit 6bf543e |
| 3, with C_I 12.5 pF | attempt 3 with C_I raised from 10 to 12.5 pF for the fallback phase margin, which the lower gain and the lag had taken below 55 degrees | 10.5 against 11.4 | 7.1 against 7.5 | 15.6 against 15.6 | the same command, commit 96b0cca |

Attempt 3 read step_error_pct 4.8, 3.3 and 6.7 % and took 18.7, 18.2 and 19.8 CPU minutes on a machine running seven simulations. Between attempt 3 and the C_I run, R_P I_P 7 % higher through cp_prop's bias units (21 to 19) was tried for the phase margin in the model bench only (56.84, 55.76 and 56.13 degrees) and withdrawn: the pump bench's rp_ip read 0.365 V at ss, and 7 % more would leave its window of 0.2805 to 0.3795 V, a scaling and not a run. It is not in the tree.

The state before attempt 2:

With the V-to-I's repair, the boost branch and cp_prop's cut (commit c2a211c, `signoff sim signoff/siclo.toml fallback --corner tt,ss,ff`), step_error_pct reads 8.8, 4.5 and 5.2 % at tt, ss and ff, met. The first cycle's correction reads 14.4 against the model's 12.7 % at tt, 8.3 against 8.4 % at ss and 16.5 against 17.7 % at ff. At tt the run's first replica delay lay 35.3 ps from its settled value (first_replica_excess_ps), against 1.1 and 3.0 ps at ss and ff, so the start of the tt run was disturbed. The bench took 16.6, 15.9 and 17.7 CPU minutes.

The CI run before these changes:

Met at every corner in the CI run of commit 50a0786 (`.ci/run` on a clean clone, README results table): step_error_pct 1.3, 7.2 and 3.0 % at tt, ss and ff, with first-cycle corrections of 17.6 against the model's 17.9, 13.2 against 10.8 and 26.6 against 26.0 %. The sections below are the history of the row, the figures of earlier trees and hand runs.

The state before that run:

In runs outside CI of the fitted-rest comparison (below) the row read 2.1 % at tt, 4.0 % at ss and 4.8 % at ff against 20. In the CI run of commit 8de0131 the fallback bench stopped at its 40-minute time-out in the transistor run at every corner, so the row has no CI figure (doc/attempts/cpu-shares.md). The earlier CI figures follow.

The row is missed at ss in the latest CI run, the one of commit 689dbe0 made for the design review (42.0 minutes of wall time on 8 cores).

| Corner | step_error_pct | Run |
|---|---|---|
| tt | 17.1 | CI run of commit 689dbe0 made for the design review |
| ss | 30.6 | the same |
| ff | 10.9 | the same |

In the CI runs of e70fcc2 and c86d82a the bench stopped at its 24-minute time-out, so the run of 689dbe0 is the only CI figure since the comparison of attempt 3. `signoff sim` of the fallback bench at tt on commit 689dbe0, with the time-out raised to 120 minutes in a scratch copy of signoff/siclo.toml, read 17.1 % again, with the first comparison 1.1 ps from its target, lock_error_ps 8.92, −71.45 dBc and 5.849 mW, in 42.45 CPU minutes (presets 4.37, free run 6.16, transistor run 31.90) on a machine running seven other simulations.

The transistor loop overshoots further than the model. After the step it removes 22, 17 and 29 % of the error in the first cycle at tt, ss and ff, where the model removes 18, 11 and 25 %, and it overshoots to +8.9, +15.0 and +5.7 ps where the model reaches +2.9, +1.6 and +3.2 ps (design review E4). The model's proportional gain reads 1.2 to 1.5 times low. The fix asked for is K_V on vp read on the whole core at the run's operating point, and the model started from the run's own frequency offset. With the fitted start alone (the last attempt below) the first cycle's corrections agree within 0.2, 0.8 and 1.9 points at tt, ss and ff, so most of that gap came from the start. If the transistors are right, the ss bandwidth is near 3.4 MHz and not 2.29 (doc/attempts/fallback_bandwidth.md).

## Attempts

| Attempt | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | model started at the second comparison from the transistor's own error, on design values | 8.2 | | | `signoff sim signoff/siclo.toml fallback --corner tt --out build/E/run-fb-tt-2`, working tree on top of 0fe5a1a |
| 2 | the same comparison | 8.2 | 13.0 | 16.3 | CI run of commit f26f47e |
| 3 | model started at the step from the run's own state on measured parameters, runs started by hand with the tool's header and netlist but without its ngspice start-up file | 19.7 | none | 12.7 | `python3 benches/fallback.py`, commit 94de490 at tt and cceae5f at ss and ff |
| 4 | the model takes the bench's band when that band is as near the target as its own choice | 19.7 | 35.7 | 10.5 | `signoff sim signoff/siclo.toml fallback --corner C`, commit a577827, fallback time-out raised in a scratch copy of the configuration |
| 5 | a short prime pulse on the reference before the search | 17.1 | 30.6 | | `signoff sim <scratch copy of signoff/siclo.toml with the fallback time-out raised to 300 minutes> fallback --corner tt --out build/fb-tt`, and `--corner ss --out build/fb-ss`, commit 2de2574 |

The comparison of attempts 1 and 2 was withdrawn by the design review (C3), so their figures do not judge the row.

In attempt 3 the row was met at tt (just) and ff. At tt the transistor loop settled near 8.9 ps and the model near 2.8 ps, so the miss grew toward the end of the 20 cycles. At ss the bench stopped before the comparison. Bands 4 and 5 lay 29.4 MHz from the target at vmid, the bench kept band 5, and the model, on the oscillator deck's frequencies scaled by the free run, found band 4 nearer.

| Attempt 3 | lock_error_ps | count_errors | spur_dbc | power_mw | CPU minutes |
|---|---|---|---|---|---|
| tt, commit 94de490 | 8.93 | 0 | −71.29 | 5.849 | 45.27 |
| ff, commit cceae5f | 6.14 | 0 | −66.99 | 5.804 | 48.92 |
| ss, commit cceae5f | 11.98 | 0 | −70.85 | 6.091 | 43.96 |

In attempt 4 the row was met at tt and ff and missed at ss. At ss the transistor error rose through zero after the step and was still rising at 15.3 ps after 20 cycles, while the model returned toward the pump's zero. Each run's first comparison read 32 to 57 ps early where the bench placed fb at the pump's zero, because the replica's first edge after the held-off search came late (design note on the first reference edge of a transistor run). The loop removed most of that in its first unmoved cycle, but the run was not at rest when the reference stepped, and its slow mode (the model's 34 cycles at ss) was excited by more than the step.

| Attempt 4 | lock_error_ps | count_errors | spur_dbc | power_mw | model slow mode (cycles) | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 8.99 | 0 | −71.25 | 5.849 | 25.3 | 37.91 |
| ss | 15.29 | 0 | −70.45 | 6.072 | 34.2 | 41.09 |
| ff | 5.64 | 0 | −67.51 | 5.800 | 17.9 | 41.61 |

Attempt 5 changed nothing else. The prime sets the replica's floating trim units before the search, without reaching ref_pfd or the pumps.

| Attempt 5 | transistor_start_error_ps | first_replica_excess_ps | lock_error_ps | count_errors | spur_dbc | power_mw | CPU minutes (presets, free run, transistor run) |
|---|---|---|---|---|---|---|---|
| tt | 1.10 | −5.03 | 8.92 | 0 | −71.45 | 5.849 | 46.32 (5.20, 7.89, 33.20) |
| ss | −1.94 | −0.99 | 15.00 | 0 | −70.64 | 6.072 | 48.38 (5.04, 8.15, 35.17) |

The phase errors of the 22 compared cycles of attempt 5, in ps:

| Corner | Cycles 0 to 10 | Cycles 11 to 21 |
|---|---|---|
| tt | 1.10, −4.15, −51.71, −40.27, −28.94, −19.78, −12.70, −7.07, −3.03, 0.26, 2.75 | 4.49, 5.75, 6.70, 7.45, 8.02, 8.43, 8.71, 8.87, 8.92, 8.90, 8.81 |
| ss | −1.94, −1.73, −49.18, −40.76, −31.51, −23.23, −16.16, −10.26, −5.41, −1.35, 2.01 | 4.73, 7.02, 8.97, 10.51, 11.70, 12.65, 13.39, 13.99, 14.45, 14.77, 15.00 |

The kick of about 45 ps at the first comparison is gone, and at ss the two unmoved cycles read within 0.6 ps of the pump's zero. What is left of the miss comes from where the loop rests. The transistor run settles toward 8.9 ps at tt and past 15 ps at ss, while the model, whose rest is the pump's zero of the sensor deck (−2.6 and −2.3 ps), ends at 2.9 and 1.6 ps. The difference peaks in mid-record, at 8.8 ps in cycle 7 at tt and 15.0 ps in cycle 13 at ss, against first errors after the step of 51.7 and 49.2 ps. Both benches ran beside other jobs, so their CPU minutes are above those of attempt 4, although the prime adds no simulated time. The design review's CI run of 689dbe0, whose search also places the reference at least 2 ns after the prime pulse (commit b73fb49), read the same 17.1 and 30.6 % and 10.9 % at ff.

## Attempt: the model started from the run's fitted rest

The transistor run now holds the reference for four cycles and drops the first comparison. The model starts at the step from the error and the ring's frequency offset fitted through its own cycle map over the three unmoved comparisons after the first, with vi and vp's residual read before the step, and step_error_pct is divided by the 50 ps step (design note on the transistor run with a reference step). The circuits are those of the runs above. The fallback bench was run at tt, ss and ff (`signoff sim <scratch copy of signoff/siclo.toml with the fallback time-out raised to 90 minutes> fallback --corner tt --out build/fb-tt`, and `--corner ss` and `--corner ff` likewise, commit b3c6ed4). K_V was still one value at the operating point on each input.

| Corner | step_error_pct | rest_drift_ps | first_correction_pct, transistor and model | lock_error_ps | count_errors | spur_dbc | power_mw |
|---|---|---|---|---|---|---|---|
| tt | 2.1 | 2.00 | 17.5, 17.3 | 8.41 | 0 | −73.99 | 5.849 |
| ss | 4.0 | 2.52 | 11.6, 10.8 | 13.15 | 0 | −70.97 | 6.072 |
| ff | 4.8 | 0.98 | 26.5, 24.6 | 5.55 | 0 | −68.39 | 5.800 |

The phase errors of the 20 cycles, in ps, with the reference 50 ps late from cycle 4 on:

| Corner | Cycles 0 to 9 | Cycles 10 to 19 |
|---|---|---|
| tt | 1.10, −4.15, −1.70, 0.50, −48.00, −37.68, −27.24, −18.64, −11.99, −6.63 | −2.78, 0.38, 2.76, 4.42, 5.62, 6.51, 7.22, 7.76, 8.15, 8.41 |
| ss | −1.94, −1.73, 0.90, 3.40, −44.59, −37.06, −28.59, −20.94, −14.43, −8.91 | −4.40, −0.58, 2.53, 5.09, 7.23, 9.05, 10.49, 11.59, 12.47, 13.15 |
| ff | −1.04, −4.62, −2.80, −1.55, −50.73, −36.51, −24.35, −15.26, −8.66, −4.31 | −1.17, 1.28, 3.06, 4.25, 5.00, 5.39, 5.53, 5.55, 5.49, 5.40 |

The unmoved cycles show fb drifting late by 2.0 ps a cycle at tt, 2.5 ps at ss and 1.0 ps at ff, which the fit reads with a misfit of 0.12, 0.11 and 0.07 ps. The vi that cancels the free run's drift therefore leaves the transistor run that much off frequency, and the rise of the error to 8 and 13 ps after the step is the integral path taking that offset out, which the model now does too. The model stays within 1.1 ps of the transistor run at tt, 2.0 ps at ss and 2.4 ps at ff.

The first cycle's correction of the transistor and of the model agree within 0.2 points at tt, 0.8 at ss and 1.9 at ff. The model's proportional gain is therefore not 1.2 to 1.5 times low, although at ff the transistor loop still corrects about 8 % more in its first cycle and leads the model by up to 2.4 ps in cycles 6 to 8. The earlier comparison read 22 against 18 % at tt and 17 against 11 % at ss because the model started at rest while the run drifted, and because that figure was taken against the first error after the step rather than against the unmoved baseline.

| Corner | Oscillator decks | Pumps | Whole-core free run | Transistor run | In all (CPU minutes) | ms a time point in the transistor run |
|---|---|---|---|---|---|---|
| tt | 1.90 | 3.00 | 7.88 | 30.70 | 43.50 | 43.0 |
| ss | 1.75 | 2.88 | 7.97 | 29.47 | 42.08 | 41.3 |
| ff | 3.45 | 3.07 | 8.02 | 26.23 | 40.79 | 36.5 |

The machine ran 9 to 13 jobs on 8 cores at the time, and the transistor run took 37 to 43 ms a time point where 13.7 were measured on a quiet machine, so these minutes do not show whether the bench meets its 15-minute aim.
