# model_agreement

The row holds the model to 20 % of a 50 ps phase step of the reference, over the transistor run from the step on, with the model started at that comparison from the run's own state on the corner's measured parameters (design note on the transistor run with a reference step).

## First runs of the transistor run from the presets

The settling run was not built, so the transistor run started from the presets: vi at the equilibrium of the presets, vp at its rest and fb placed at the pump's zero. Nothing in the circuits was changed.

| Corner | step_error_pct | Error before the step | Error at the end | transistor_error_ps | count_errors | spur_dbc | power_mw | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 2.4 | 10.3 ps | −2.0 ps | 2.81 | 0 | −53.41 | 5.985 | `signoff sim signoff/siclo.toml loop --corner tt --out build/loop-tt`, commit 51753ad |
| ss | 66.0 | 18.3 ps | 12.2 ps | 13.39 | 0 | −40.65 | 6.174 | see below |

The row is met at tt and missed at ss. At tt the model follows the transistor run within 0.6 ps from the step on. At ss the transistor error rises through zero to 13.4 ps by cycle 11 and then falls by about 0.4 ps a cycle, while the model settles near the pump's zero (−2.3 ps) within 0.6 ps. The error before the step was already 20 ps above the pump's zero, so the run did not start at its equilibrium: the vi preset comes from the pump-off run's settled error and the presets' K_V, not from the loop's own rest. A start from the settling run's final state is the intended fix, and the row stays open until that run exists.

The ss loop bench (`signoff sim signoff/siclo.toml loop --corner ss --out build/loop-ss`, commit 51753ad) printed its presets and was stopped at the start of its transistor run, because it would have passed the bench's 90-minute limit on this machine. Its transistor run and comparison were then repeated by a scratch script outside the repository from those printed presets (rounded as printed, vi to 0.1 mV), with the pumps measured again for vp's rest, at commit cfe934e with the sign-off tool's ss header and netlist. It cost 20.2 CPU minutes. That script ran ngspice without the sign-off tool's start-up file (SPICE_USERINIT_DIR, which sets ngbehavior=hsa for the kit), and the same oscillator deck at ss then ran 0.2 to 0.45 MHz slower in every band than under the tool. At K_V of 319 MHz/V that is about 1 mV of vi, or about 7 ps a cycle of drift at the preset, of the size of the error left before the step, so the ss figures do not yet judge the model. The ff loop bench was stopped during its free run to free a core for the fallback bench and has no figures.

## The ss transistor run again, under the tool's start-up file

The same scratch script was run again with SPICE_USERINIT_DIR pointing at the start-up file of the ss loop bench, so that the transistor run saw the same ngspice settings as the presets. It read step_error_pct 10.4, transistor_error_ps 5.48, count_errors 0, spur_dbc −42.28 and power_mw 6.176, with the error settling to −1.8 ps (29.1 CPU minutes, commit cfe934e). The row is then met at ss too, and the 66 % of the first try came from the mismatch of settings, not from the model.

# model_agreement_fallback

Met at tt and ss in the latest runs: 2.1 % at tt and 4.0 % at ss, against 20 (section "The model started from the run's fitted rest" below). ff has not been run with this comparison.

| Corner | step_error_pct | lock_error_ps | count_errors | spur_dbc | power_mw | CPU minutes | Run |
|---|---|---|---|---|---|---|---|
| tt | 19.7 | 8.93 | 0 | −71.29 | 5.849 | 45.27 | `python3 benches/fallback.py`, commit 94de490 |
| ff | 12.7 | 6.14 | 0 | −66.99 | 5.804 | 48.92 | `python3 benches/fallback.py`, commit cceae5f |
| ss | none | 11.98 | 0 | −70.85 | 6.091 | 43.96 | `python3 benches/fallback.py`, commit cceae5f |

All three were started by hand with the sign-off tool's header and netlist of the corner but without its ngspice start-up file. The row is met at tt (just) and ff. At tt the transistor loop settles near 8.9 ps and the model near 2.8 ps, so the miss grows toward the end of the 20 cycles. At ss the bench stopped before the comparison: bands 4 and 5 lie 29.4 and 29.4 MHz from the target at vmid, the bench kept band 5 and the model, on the oscillator deck's frequencies scaled by the free run, found band 4 nearer. The model must take the bench's band rather than judge it again, and the row stays open at ss.

## The fallback bench under the sign-off tool

The model now takes the bench's band when that band is as near the target as its own choice. The fallback bench was run again at every corner under the tool (`signoff sim signoff/siclo.toml fallback --corner C`, commit a577827, in a scratch copy of the configuration whose fallback time-out was raised so that the bench could finish).

| Corner | step_error_pct | lock_error_ps | count_errors | spur_dbc | power_mw | model slow mode (cycles) | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 19.7 | 8.99 | 0 | −71.25 | 5.849 | 25.3 | 37.91 |
| ss | 35.7 | 15.29 | 0 | −70.45 | 6.072 | 34.2 | 41.09 |
| ff | 10.5 | 5.64 | 0 | −67.51 | 5.800 | 17.9 | 41.61 |

The row is met at tt and ff and missed at ss. At ss the transistor error rises through zero after the step and is still rising at 15.3 ps after 20 cycles, while the model returns toward the pump's zero. Each run's first comparison read 32 to 57 ps early where the bench placed fb at the pump's zero, because the replica's first edge after the held-off search comes late (design note on the first reference edge of a transistor run). The loop removes most of that in its first unmoved cycle, but the run is not at rest when the reference steps, and its slow mode (the model's 34 cycles at ss) is excited by more than the step. No circuit or bench change has been tried against this miss yet.

## A primed replica at the start of the transistor run

The transistor run now starts with one short reference pulse that sets the replica's floating trim units before the search, without reaching ref_pfd or the pumps (design note on the first reference edge of a transistor run). Nothing else changed. The fallback bench was run at tt and ss (`signoff sim <scratch copy of signoff/siclo.toml with the fallback time-out raised to 300 minutes> fallback --corner tt --out build/fb-tt`, and `--corner ss --out build/fb-ss`, commit 2de2574).

| Corner | step_error_pct | transistor_start_error_ps | first_replica_excess_ps | lock_error_ps | count_errors | spur_dbc | power_mw | CPU minutes (presets, free run, transistor run) |
|---|---|---|---|---|---|---|---|---|
| tt | 17.1 | 1.10 | −5.03 | 8.92 | 0 | −71.45 | 5.849 | 46.32 (5.20, 7.89, 33.20) |
| ss | 30.6 | −1.94 | −0.99 | 15.00 | 0 | −70.64 | 6.072 | 48.38 (5.04, 8.15, 35.17) |

The phase errors of the 22 compared cycles, in ps, with the reference 50 ps late from cycle 2 on:

| Corner | Cycles 0 to 10 | Cycles 11 to 21 |
|---|---|---|
| tt | 1.10, −4.15, −51.71, −40.27, −28.94, −19.78, −12.70, −7.07, −3.03, 0.26, 2.75 | 4.49, 5.75, 6.70, 7.45, 8.02, 8.43, 8.71, 8.87, 8.92, 8.90, 8.81 |
| ss | −1.94, −1.73, −49.18, −40.76, −31.51, −23.23, −16.16, −10.26, −5.41, −1.35, 2.01 | 4.73, 7.02, 8.97, 10.51, 11.70, 12.65, 13.39, 13.99, 14.45, 14.77, 15.00 |

The row is met at tt and still missed at ss, where it fell from 35.7 % to 30.6 %. The kick of about 45 ps at the first comparison is gone, and at ss the two unmoved cycles read within 0.6 ps of the pump's zero. What is left of the miss comes from where the loop rests. The transistor run settles toward 8.9 ps at tt and past 15 ps at ss, while the model, whose rest is the pump's zero of the sensor deck (−2.6 and −2.3 ps), ends at 2.9 and 1.6 ps. The transistor run therefore leaves the model behind from the first cycles after the step, and the difference peaks in mid-record, at 8.8 ps in cycle 7 at tt and 15.0 ps in cycle 13 at ss, against first errors after the step of 51.7 and 49.2 ps. The fallback loop's own rest in the whole core is the next thing to measure. Both benches were run at the same time as other jobs on the machine, so their CPU minutes are above the 37.9 and 41.1 of the runs of commit a577827, although the prime adds no simulated time.

## The loop bench with the governed settling deck and the primed start

The loop bench was run at tt with both changes of this round, the fitted settling deck's windowed time step and the primed transistor run (`signoff sim <scratch copy of signoff/siclo.toml with the loop time-out raised to 300 minutes> loop --corner tt --out build/loop-tt`, commit 1359b6d). The settling run read lock_error_ps 5.13, a drift of 0.074 ps a cycle and a final error of −4.06 ps, and the transistor run 2.76 ps, no count errors, −53.02 dBc and 5.985 mW. step_error_pct rose from 2.9 to 18.1, still within its limit of 20.

| Run | Cycles 0 to 7 of the transistor run (ps) | step_error_pct |
|---|---|---|
| commit a577827, no prime | 21.34, 9.88, −25.93, −17.46, −11.09, −7.30, −4.90, −3.54 | 2.9 |
| commit 1359b6d, primed | 38.51, −3.53, −34.05, −22.22, −13.77, −8.46, −5.43, −3.74 | 18.1 |

Both runs were placed at the settling run's final error (−3.90 and −4.06 ps). With the prime the second comparison lands 0.5 ps from it, where before it was still 14 ps off, but in injected mode the first comparison now reads 42.6 ps off instead of 25.2. In the fallback runs the prime put the first comparison within 3.7 ps of its target. The cause of the injected first comparison is not measured. The prime reaches the pulse generator with inj_en set, so it also fires an injection pulse before the search, which the fallback runs never see. The model starts at the step from the run's own vi, vp and error, and it now tracks the run less well after the larger kick. This run is not counted as an attempt at the row, which stays met at tt.

## The model started from the run's fitted rest

The transistor run now holds the reference for four cycles and drops the first comparison. The model starts at the step from the error and the ring's frequency offset fitted through its own cycle map over the three unmoved comparisons after the first, with vi and vp's residual read before the step, and step_error_pct is divided by the 50 ps step (design note on the transistor run with a reference step). The circuits are those of the runs above. The fallback bench was run at tt and ss (`signoff sim <scratch copy of signoff/siclo.toml with the fallback time-out raised to 90 minutes> fallback --corner tt --out build/fb-tt`, and `--corner ss --out build/fb-ss`, commit b3c6ed4).

| Corner | step_error_pct | rest_drift_ps | first_correction_pct, transistor and model | lock_error_ps | count_errors | spur_dbc | power_mw |
|---|---|---|---|---|---|---|---|
| tt | 2.1 | 2.00 | 17.5, 17.3 | 8.41 | 0 | −73.99 | 5.849 |
| ss | 4.0 | 2.52 | 11.6, 10.8 | 13.15 | 0 | −70.97 | 6.072 |

The phase errors of the 20 cycles, in ps, with the reference 50 ps late from cycle 4 on:

| Corner | Cycles 0 to 9 | Cycles 10 to 19 |
|---|---|---|
| tt | 1.10, −4.15, −1.70, 0.50, −48.00, −37.68, −27.24, −18.64, −11.99, −6.63 | −2.78, 0.38, 2.76, 4.42, 5.62, 6.51, 7.22, 7.76, 8.15, 8.41 |
| ss | −1.94, −1.73, 0.90, 3.40, −44.59, −37.06, −28.59, −20.94, −14.43, −8.91 | −4.40, −0.58, 2.53, 5.09, 7.23, 9.05, 10.49, 11.59, 12.47, 13.15 |

The unmoved cycles show fb drifting late by 2.0 ps a cycle at tt and 2.5 ps at ss, which the fit reads with a misfit of 0.12 and 0.11 ps. The vi that cancels the free run's drift therefore leaves the transistor run that much off frequency, and the rise of the error to 8 and 13 ps after the step is the integral path taking that offset out, which the model now does too. The model stays within 1.1 ps of the transistor run at tt and 2.0 ps at ss.

The first cycle's correction of the transistor and of the model agree within 0.2 points at tt and 0.8 at ss. The model's proportional gain is therefore not 1.2 to 1.5 times low. The earlier comparison read 22 against 18 % at tt and 17 against 11 % at ss because the model started at rest while the run drifted, and because that figure was taken against the first error after the step rather than against the unmoved baseline.

The CPU minutes by step were 1.90 and 1.75 for the oscillator decks, 3.00 and 2.88 for the pumps, 7.88 and 7.97 for the whole-core free run and 30.70 and 29.47 for the transistor run, 43.50 and 42.08 in all. The machine ran 11 to 13 jobs on 8 cores at the time, and the transistor run took 43 and 41 ms a time point where 13.7 were measured on a quiet machine, so these minutes do not show whether the bench meets its 15-minute aim.
