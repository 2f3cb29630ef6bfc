# CPU shares of the benches

CI has 120 minutes on 8 cores, and the whole of .ci/run, faults included, must stay within 60 minutes of wall time on a clean clone. Each bench's time-out is at most 40 minutes a corner with a third of it in hand, so the loop bench aims at 25 CPU minutes a corner and the fallback bench at 15 (design review E1). The pending row cpu-shares holds the miss.

## Current state

In the CI run of commit a6a9aee (`.ci/run` on a clean clone with an empty HOME, nothing else running) every bench finished at every corner, the three faults were caught and the run ended SIGNOFF OPEN after 56.8 minutes of wall time for .ci/run (56.2 for the sign-off run). It is the README's results table. The whole core's transients and the settling deck run with KLU, the free run is 40 ns shorter, the loop bench's sensor search starts from two skews and its phase response runs on the walk's deck (design note on bench CPU on a slower machine). CPU minutes at tt, ss and ff:

| Bench | tt | ss | ff | Aim a corner |
|---|---|---|---|---|
| ring | 1.69 | 1.48 | 1.78 | 2.5 |
| pump | 1.58 | 1.69 | 1.74 | 1.5 |
| quad | 0.11 | 0.11 | 0.17 | 0.5 |
| pulse | 10.81 | 10.09 | 11.77 | 8 |
| model | 9.66 | 8.89 | 10.27 | 6 |
| loop | 32.09 | 33.96 | 32.17 | 25 |
| fallback | 17.93 | 18.52 | 20.00 | 15 |
| calibration_low | 21.72 | 21.30 | 20.20 | none yet |
| calibration_high | 18.59 | 17.95 | 19.59 | none yet |
| logic | 0.40 | | | 1 |

The loop bench took its settling run 9.37, 11.89 and 10.34 and its transistor run 10.74, 10.42 and 10.01, and its presets the rest. It is over its aim of 25 and over the third in hand of its 40-minute time-out (26.7) at every corner. The settling run's length and the transistor run's 16 cycles are set by the architecture, and the presets left are the measurements that the settling deck is fitted to. The pulse bench, which the changes do not touch, took 10.81, 10.09 and 11.77 against 11.66, 11.42 and 12.47 in the run of 4e4106b below, so both runs had about the same machine. The fallback, model, pulse and pump benches are over their aims, and the calibration step benches have no aim of their own yet.

## The run of 4e4106b

The calibration step benches (calibration_low and calibration_high, one CAL_WAIT and one CAL_SENSE from fallback lock on the whole core, 28 cycles a corner) have no aim of their own yet. In the `.ci/run` of commit 4e4106b on a clean clone with an empty HOME, nothing else running, the command benches took 1.5 to 1.7 times the CPU of the CI run of fddc7d2 below (model 10.77, 10.18 and 11.83 CPU minutes at tt, ss and ff against 7.20, 7.11 and 7.77; pulse 11.66, 11.42 and 12.47 against 7.21, 6.66 and 7.86; fallback 26.86, 26.35 and 30.10 against 16.14, 15.44 and 18.06). The loop bench then reached its 40-minute time-out at all three corners in its transistor run, and the run ended SIGNOFF FAIL after 81.6 minutes of wall time for the sign-off run (82.3 for .ci/run). The other figures of that run:

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 1.70 | 1.68 | 1.83 |
| pump | 1.99 | 1.74 | 2.19 |
| quad | 0.15 | 0.13 | 0.22 |
| calibration_low | 31.54 | 31.68 | 33.78 |
| calibration_high | 32.34 | 32.65 | 35.08 |
| logic | 0.41 | | |

In the calibration benches the step's own run took 25.4 to 27.4 CPU minutes and the free run 4.4 to 5.2. Scaled by the same factor, a calibration bench would take about 19 to 21 CPU minutes a corner on the machine of the fddc7d2 run. signoff starts the benches in the order of their first row, so the calibration benches start after the loop, fallback, model and pulse benches, and on that machine the sign-off run would end when the last calibration bench does, about ten minutes after the loop bench at ff (an estimate from the figures above, not a run).

## Earlier state

In the CI run of commit fddc7d2 (`.ci/run` on a clean clone with an empty HOME, nothing else running, 40.1 minutes of wall time for .ci/run and 39.5 for the sign-off run, SIGNOFF OPEN, the README's results table) every bench finished at every corner. CPU minutes at tt, ss and ff:

| Bench | tt | ss | ff | Aim a corner |
|---|---|---|---|---|
| ring | 1.57 | 1.57 | 1.63 | 2.5 |
| pump | 1.23 | 1.09 | 1.53 | 1.5 |
| quad | 0.14 | 0.11 | 0.18 | 0.5 |
| pulse | 7.21 | 6.66 | 7.86 | 8 |
| model | 7.20 | 7.11 | 7.77 | 6 |
| loop | 28.34 | 28.75 | 28.95 | 25 |
| fallback | 16.14 | 15.44 | 18.06 | 15 |
| logic | 0.43 | | | |

The loop bench took presets 7.54, 7.27 and 8.75, the settling step 11.96, 12.66 and 11.20 (its settling run of 58, 66 and 53 planned cycles 7.14, 8.13 and 6.90) and the transistor run 8.81, 8.79 and 8.97. It is over its aim of 25 and over the third in hand of its 40-minute time-out (26.7). The fallback bench took its transistor run 10.01, 10.51 and 11.43 and the lag run 1.18, 0.81 and 1.12, over its aim of 15. The model bench's whole-core gain and lag step took 1.95, 2.01 and 2.14 and its alignment sweep 2.42, 2.36 and 2.83, over its aim of 6. The pump bench is over its 1.5 at ff. The pending item cpu-shares holds these misses.

In the CI run of commit bc1a2c1 (`.ci/run` on a clean clone with an empty HOME, nothing else running, 41.9 minutes of wall time, the sign-off run's spec check 38.5 minutes) every bench finished at every corner; the run ended SIGNOFF FAIL in one fault's clean run (design note on copy_track_until_settle in a run of some cases), with the spec check OPEN. CPU minutes at tt, ss and ff: ring 1.44, 1.38, 1.61; pump 1.34, 1.26, 1.39; quad 0.19, 0.12, 0.24; pulse 7.66, 7.21, 8.73; model 7.89, 7.78, 8.97; loop 30.32, 31.29, 30.32; fallback 18.62, 17.28, 19.81; logic 0.49. The loop bench is over its aim of 25 and over the third in hand of its 40-minute time-out, the fallback bench over its 15 (it now adds the V-to-I's lag run), the model bench over its 6 (it now adds the whole core's gain and lag runs) and the pulse bench over its 8 at ff.

Hand runs of commit 96b0cca, `signoff sim signoff/siclo.toml BENCH --corner CORNER --out FOLDER`. The fallback bench, which now adds the V-to-I's lag run (0.80, 0.78 and 1.14 CPU minutes), took 14.88, 15.41 and 17.35 CPU minutes at tt, ss and ff with its three corners side by side and nothing else running (presets 1.09, 1.03 and 1.62; oscillator decks 0.76, 0.71 and 1.25; pumps 0.33, 0.32 and 0.37; free run 2.46, 2.54 and 2.73; whole-core gain 0.66, 0.62 and 0.76; transistor run 9.85, 10.43 and 11.08), over its aim of 15 at ss and ff. The model bench, which also runs the lag step, took 19.43, 19.57 and 21.36 beside six other simulations on 8 cores (tt by step: bands 0.68, gains 1.11, pumps 0.24, whole-core gain 4.42, trim 0.82, alignment 7.51, kicks 4.08, noise 0.14, model 0.41), against its aim of 6 and the 5.2 to 6.8 of earlier CI runs; the load inflated earlier runs about three times. The pump bench took 2.44, 2.48 and 2.85 in the same runs. The loop bench took 30.79 and 32.65 at tt and ff in hand runs of commit 0c7664b. The figures that judge the row come from CI of the commit, below.

In the CI run of commit e901944 (`.ci/run` on a clean clone with an empty HOME, 49.0 minutes for the sign-off run, SIGNOFF FAIL) the loop bench at ff reached its 40-minute time-out in the transistor run. Its fitted free run had first spent about 11 minutes on an operating point that diverged before a second start converged (design note on the fitted ring's free run), and commit ded66e5 starts that run where it converges. CPU minutes by bench at tt, ss and ff in that run: ring 1.63, 1.52, 1.70; pump 1.48, 1.35, 1.62; quad 0.16, 0.16, 0.22; pulse 6.87, 6.31, 7.61; model 5.56, 5.17, 6.50; loop 31.11 and 32.60 at tt and ss, none at ff; fallback 18.75, 17.76, 19.47; logic 0.65. The loop bench is over its 25-minute aim and over the third in hand of its time-out at tt and ss, and the fallback bench over its 15. The settling runs are planned at 63, 73 and 56 cycles, so the boost branch did not shorten them, and the presets took about 24 CPU minutes at ff in a hand run. In the CI run of commit ded66e5, which starts the free run where it converges, every bench finished at every corner and the sign-off run ended SIGNOFF OPEN after 45.1 minutes of wall time for .ci/run. The loop bench took 35.39, 35.81 and 34.95 CPU minutes at tt, ss and ff and the fallback bench 19.03, 18.61 and 20.69, both over their aims. The figures below are the state before.

Every bench finished at every corner in the CI run of commit 50a0786 (`.ci/run` on a clean clone with an empty HOME, nothing else running on the machine): .ci/run took 43.1 minutes of wall time on 8 cores, the sign-off run 42.5, and the processes of .ci/run took 185.5 CPU minutes of user time in all. The loop bench is over its aim of 25 CPU minutes at every corner and over the third in hand at ff, and the fallback bench is within its aim of 15. The longest bench, the loop at ff, ran from 05:21 to 05:54, 33 minutes of its 40.

| Bench | CI of 50a0786, tt, ss, ff (CPU minutes) | Aim a corner |
|---|---|---|
| ring | 1.58, 1.37, 1.63 | 2.5 |
| pump | 0.79, 0.73, 0.89 | 1.5 |
| quad | 0.09, 0.12, 0.18 | 0.5 |
| pulse | 5.87, 5.89, 7.15 | 8 |
| model | 6.10, 5.74, 6.79 | 6 |
| loop | 29.36, 27.29, 32.59 (presets 7.37, 6.92, 7.91; settling step 13.70, 12.69, 14.49; transistor run 8.26, 7.64, 10.16) | 25 |
| fallback | 12.69, 13.53, 14.46 | 15 |
| logic | 0.55 | 1 |
| faults | 205 s of wall time in all | 8 minutes |

The CI run of commit c849d1e, whose code differs only in where the loop and fallback benches print K_V, took 40.1 minutes for .ci/run and 39.5 for the sign-off run, with the same figures. Its benches took, at tt, ss and ff: ring 1.46, 1.45, 1.58; pump 0.75, 0.69, 0.89; quad 0.12, 0.11, 0.19; pulse 6.05, 6.14, 6.79; model 6.20, 5.74, 6.85; loop 28.21, 26.91, 29.82; fallback 13.75, 12.79, 14.92; logic 0.45; the faults 187 s of wall time.

The same loop bench took 22.6 to 25.4 CPU minutes a corner on a quiet machine (section below), so about a third of its CI figure is the slowdown of eight simulations at a time. Its settling run, planned from the loop's slow mode, takes 66, 80 and 90 cycles; the boost repair of design review C7, a circuit repair of the next issue, shortens it.

The state before that run:

The loop bench does not finish in CI. In the CI run of commit 689dbe0 made for the design review (42.0 minutes of wall time on 8 cores, 179 CPU minutes in all) it stopped at its 24-minute time-out at every corner, and every other bench finished.

| Bench | CI of 689dbe0, tt, ss, ff (CPU minutes) | Aim a corner |
|---|---|---|
| ring | 1.9, 1.8, 2.0 | 2.5 |
| pump | 0.9, 0.9, 1.1 | 1.5 |
| quad | 0.2, 0.2, 0.3, and 3.8 for the 25 mismatch samples at tt | 0.5, and 4 |
| pulse | 5.9, 6.2, 7.0 | 8 |
| model | 5.1, 4.8, 5.5 | 6 |
| loop | stopped at 24 at every corner | 25 |
| fallback | 17.9, 16.8, 18.9 | 15 |
| logic | about 1 | 1 |
| faults | 11.6 minutes of wall time in all | 8 |

A hand run of the loop bench at tt beside that CI run took 36.4 CPU minutes (presets 9.5, pump-off injected run 5.7, settling fit and run 15.0, transistor run 8.6). The design review (E1, F1) expects merging the unit arrays to save about a quarter of that, which still leaves the bench above its aim. The fallback bench is above its aim too.

Figures taken on a loaded machine run two to three times slower than on a quiet one. The pulse bench read 18.9 to 22.0 minutes a corner in the CI run of c86d82a and 5.9 to 7.0 in that of 689dbe0, on nearly the same code.

## CI runs

| Bench | CI of f26f47e | CI of e70fcc2 | CI of c86d82a |
|---|---|---|---|
| ring | 2.09, 1.88, 2.17 | 5.34, 4.94, 4.47 | 5.61, 4.82, 5.16 |
| pump | 1.01, 1.02, 1.39 | 2.87, 2.90, 3.13 | 3.39, 3.96, 4.09 |
| quad | not yet a bench | 0.35, 0.34, 0.54, and 11.2 for the mismatch samples | 0.48, 0.33, 0.89, and 11.15 for the mismatch samples |
| pulse | 8.86, 8.72, 9.59 | 24.11, 24.30, 25.04 | 18.94, 19.78, 22.00 |
| model | 3.72, 3.48, 4.07 | 18.44, 17.42, 21.78 | 15.16, 13.88, 14.39 |
| loop | 30.79, 30.92, 31.74 (32-cycle whole-core form) | stopped at 24 at every corner | stopped at 24 at every corner |
| fallback | 22.39, 22.12, 21.74 | stopped at 24 at every corner | stopped at 24 at every corner |
| logic | 0.20 | 1.40 | 1.21 |

The CI run of f26f47e took 44 minutes of wall time on 8 cores. Its benches took 207.9 CPU minutes and its three faults about 17 more, against 200. The quad bench, added after that run, took about 3.8 CPU minutes for its 25 mismatch samples at tt on a working tree (`make quad CORNER=tt`).

The CI run of e70fcc2 ran on a machine that ran the ring bench 2.1 to 2.6 times slower than in the CI run of f26f47e.

The CI run of c86d82a took 72.6 minutes of wall time with eight simulations at a time on 8 cores, and about 342 CPU minutes: 145 in the benches that finished, 144 in the six loop and fallback runs stopped at their time-outs, and 53 in the faults.

## Runs of the loop and fallback benches outside CI

| Run | tt | ss | ff |
|---|---|---|---|
| loop, working tree of commit 719fa8d, presets and transistor run | 80.83 | not finished | not finished |
| loop, the same, settling fit and 40 cycles | 47.3 | not run | not run |
| loop, `signoff sim` of a577827 with the fitted divider of 163975c (presets, settling fit and run, transistor run) | 114.2 (22.8, 67.1, 18.3) | 108.7 (24.1, 61.1, 17.4) | 112.6 (24.1, 54.1, 26.7) |
| loop, `signoff sim` of 1359b6d with the governed settling deck (presets, settling, transistor run) | 54.2 (14.6, 21.2, 13.0) | | |
| loop, `signoff sim` of 689dbe0 beside up to seven other simulations (presets, settling, transistor run) | 88.66 (22.76, 36.11, 23.12) | | |
| fallback, hand runs of 94de490 (tt) and cceae5f (ss, ff) | 45.27 | 43.96 | 48.92 |
| fallback, `signoff sim` of a577827 (presets, free run, transistor run) | 37.9 (4.1, 6.2, 27.6) | 41.1 | 41.6 |
| fallback, `signoff sim` of 2de2574 with the primed replica, a loaded machine | 46.3 | 48.4 | |
| fallback, `signoff sim` of 689dbe0 beside seven other simulations (presets, free run, transistor run) | 42.45 (4.37, 6.16, 31.90) | | |

The runs of the working tree of 719fa8d were made on a machine that ran the whole core about three times slower than the CI run of f26f47e (42.7 against about 13 ms a time point). Every run from a577827 on used a scratch copy of signoff/siclo.toml with the time-out raised. The fallback bench's 22 whole-core cycles alone take about 28 minutes at 2 to 3 s of CPU a nanosecond.

## Settling step of the loop bench

The loop bench's share was 23 CPU minutes a corner before the design review raised it to 25. At tt the bench of a577827 took 114, and 67 of them went to the settling step, about 28 in the fit of the fitted deck (a free run and five pump-off injected rounds) and 39 in the 60-cycle settling run. The fitted deck ran at a 10 ps step throughout (101 time points a ns), because the transistor pulse generator's timing scattered at 20 to 40 ps. Every change had to keep, from the same parameters, the pump-off injected run within 0.01 of beta and 1.5 ps of settled error, the free run's drift within 0.5 ps a cycle, and the settling run's lock_error_ps and final error within 1 ps of the 10 ps deck (4.93 and −3.91 ps).

The 10 ps deck read beta 0.285 and a settled error of 39.3 ps, a drift of 45.59 ps a cycle and a divider delay of 989.6 ps. We count time points a ns (wave length over stop time, held-off search included) and not wall time, because the machine was loaded.

| Change | Figures | Points a ns | Kept |
|---|---|---|---|
| 50 ps maximum step with the edge decks' tolerances (reltol 1e-4, trtol 1), no governor | beta 0.292, settled error 37.9 ps | 100.9 | no, no saving |
| 50 ps maximum step, a governor of one 13 GHz sine in a 4 ns window from 0.5 ns before each reference edge, search governed throughout | 0.275, 42.8 ps | 53.2 | no, 50 ps steps inside the window |
| the same with sine and cosine at 14 GHz | 0.285, 40.4 ps | 60.1 | replaced by the next |
| the same with the search ungoverned | 0.265, 45.6 ps, first fb edge 18 ps late | 36.8 | no |
| search governed by a window of ±1 ns about fb, read from the ring's state | 0.278, 41.9 ps | 41.0 | no, settled error 2.6 ps high |
| fb window from 0.5 ns before the stage-1 crossing to 0.5 ns after fb | 0.284, 40.6 ps, free run 46.05 ps a cycle and 989.8 ps | 40.3 | yes |
| the same with a reference window from 1 ns before the edge, 5 ns long | 0.285, 40.4 ps | 43.6 | no, 8 % more points for 0.2 ps |
| reference window from 0.3 ns before the edge, 2.8 ns long | 0.275, 43.5 ps | 36.3 | no, settled error 4.2 ps high |
| the kept deck, settling run of 60 cycles | lock_error_ps 5.08, final error −3.96 ps, settle_cycle 20, residual drift 0.063 ps a cycle | 42.6 | yes |
| first pull for a pulse acting 0.18 ns instead of 0.25 ns, pull and neutral angle corrected together in every round | fit met in 3 rounds instead of 5 (pull, neutral, beta, settled error: 1.747, 0, 0.280, 22.7 ps; 1.674, −0.091, 0.259, 43.5 ps; 1.712, −0.084, 0.266, 41.4 ps) | | yes |
| both together, `settling_run` at tt from the first parameters | fit in 3 rounds, lock_error_ps 5.13, final error −4.08 ps, settle_cycle 21, residual drift 0.073 ps a cycle, settled at 60 cycles, 10.1 CPU minutes of fit and 15.8 of run | 43.0 (run) | yes |
| settling run ended once settled plus 20 cycles, judged at 40 and then every 10 | the governed tt record first meets the criterion at 55 cycles, so it would still run 60 | | not built |

The governed deck takes 82316 time points for the whole settling step at tt against 239872 for the 10 ps deck (fit 27870 against 111052, settling run 54446 against 128820). At equal CPU a point that is about 23 of the 67 minutes. The whole settling step took 26.0 CPU minutes on the loaded machine of these runs (18 to 23 ms a point) against 49.5 for the 10 ps deck's hand run on a quieter one. The whole loop bench at tt then took 54.2 CPU minutes (commit 1359b6d).

Every run was made by a script outside the repository on the tool's tt header and netlist and the tt presets of the design note on the fitted settling deck, at a fixed parameter set (pull 1.8187, neutral −0.0801 rad, f_zero 0.80441 GHz, divider line 757.0 ps, the last fit round of the 10 ps run) except for the fit itself, which started from the first parameters. The trial decks were working trees on top of a3b708b, the kept deck and the fit the working tree of commit d323a3d, and the `settling_run` call that of commit 83d907e. The 10 ps figures are those of the settling run in the design note on the fitted divider's fb drive.

The governor cannot serve the whole core. At a 50 ps maximum step the transistor ring's crossings drifted 87 ps in 19 periods (design review E1). Device bypass and KLU were tried on the whole core and do not help (design note on bypass and KLU).

## Model bench

The model bench's share was 5 CPU minutes a corner, now 6. It took 16.2, 16.2 and 17.4 minutes at tt, ss and ff before the first round below and 12.1, 13.1 and 14.4 after it (design note on the CPU of the model bench). Every change had to keep each printed figure within 1 % (0.5 degree for phase margins, 0.01 for beta, 0.3 cycles for the slow mode).

| Change | Result | Kept |
|---|---|---|
| Clock loads as 7.4 fF instead of two clkbuf_16 cells | bands, gain and kick runs 50 to 70 % cheaper at tt, every figure within 0.35 % | yes |
| Each band its own 12 ns run from its operating point, read after 4 ns | bands run 26 s instead of 31 s with the new loads, but gamma_dc −1.9 % and gamma_rms −2.1 % at tt | withdrawn |
| 16 kicks instead of 32, read offline as every other kick of the 32-kick runs | gamma_dc −2.1 % at ss (even kicks) and −1.0 % at ff (odd kicks) | no |
| Gain runs of 12 ns read over their last 6 ns, read offline from the 14 ns runs | K_V within 0.09 % at tt, but at ss and ff one half of the read window holds no whole ring period | no |
| Sweep of 8 pulses instead of 9, read offline from the 9-pulse sweep | at tt the ninth pulse (−101 ps) is the one that brackets the rising zero, and without it the walk would start from −45.6 ps instead of −20.1 ps | no |

The rebuilt bench of commit 719fa8d had taken 29.78, 22.10 and 25.34 minutes in single-bench runs on a loaded machine. After the first round it took 10.33 at tt (commit ca9c471) and 13.10 and 14.38 at ss and ff (commit f7305f3) in single-bench runs.

The kept change and the baseline were run as `signoff sim signoff/siclo.toml model --corner CORNER --out build/NAME` for tt, ss and ff on clean exports of commits a577827 (before) and f7305f3 (after). The withdrawn band runs used the same command at tt on a working tree on top of a577827 with the new loads and one run per band. The offline readings used the waveforms of the runs on a577827 at each corner.

In a second round the bench took 8.24 CPU minutes at tt on commit a3b708b on a quiet machine (1.37 for bands, gains and pumps, 4.83 for trim, alignment and walk, 1.94 for the ISF and noise, 0.09 for the model and the lock sequence), and 13.75 at ss on a machine that ran eight simulations at a time. A change then had to leave every printed figure the same in its last digit at tt, and it was then checked at ss.

| Change | Result | Kept |
|---|---|---|
| Alignment sweep on the walk's deck, with divn replaced by its 20 fF clock load and the divider's slips left unread | The sweep deck took 71 s instead of 110 s of CPU at tt, the two decks run one after the other on the same loaded machine. At tt jitter_inject_ps went from 27.663 to 27.661 and slow_mode_cycles from 18.33 to 18.34, and every other figure was unchanged. At ss the sweep read the ring at 804.0 instead of 804.3 MHz and its rising zero at −8.6 instead of −19.9 ps, so neutral_offset_ps went from −8.3 to −8.8, beta from 0.183 to 0.184, jitter_inject_ps from 32.357 to 32.247, slow_mode_cycles from 22.13 to 22.29 and boost_needed from 6.95 to 7.01 | withdrawn |
| Ring noise at the six decade points from 10 kHz to 1 GHz instead of 71 points per bias point. The split into white and flicker noise reads only 10 kHz and 1 GHz, so the figures cannot change | The ring noise deck took 6.8 s instead of 7.1 s of CPU, because its cost is the start of ngspice and the 16 operating points | no, not worth a change to the ISF bench |

The baseline of the second round was `signoff sim signoff/siclo.toml model --corner tt --out build/base-tt` on the working tree at a3b708b, and the same command with `--corner ss` on a clean export of a3b708b. The sweep on the walk's deck was the same command at tt on commit b81e6e8. At ss the bench of commit 6aee490 was run again on the stored outputs of the ss baseline, with only the sweep and walk decks simulated anew and every other deck checked to be the same text as in the baseline. The ring noise points used the ring noise deck of the tt baseline, run by ngspice as written and with the points changed.

The bench as left by this round runs the same decks as a3b708b and only adds its CPU by step as a note. At tt (`signoff sim signoff/siclo.toml model --corner tt --out build/final-tt` on commit 4a692cf) every figure and note read as in the baseline, and at ss its decks were the same text as the baseline's. That tt run took 13.24 CPU minutes on a machine with a load of 4 to 8, against 8.24 for the same decks on a quiet one. By step it printed bands 0.98, gains 1.00, pumps 0.20, trim 0.70, alignment 7.36, kicks 2.78, ring noise 0.05, control noise 0.05 and model and lock sequence 0.10 minutes.

## Pulse bench

The pulse bench's share was 6 CPU minutes a corner, now 8. Its two rounds of cuts are in the design note on the pulse bench's CPU. The rebuilt bench of commit 719fa8d had taken 38.28, 27.49 and 36.50 minutes at tt, ss and ff in single-bench runs on a loaded machine, and the first round brought it to 16.74, 17.06 and 14.96 (`signoff sim`, commit cd7d8a1). In single-bench runs of commit fe0536e on a machine running seven other simulations it took 17.48, 22.09 and 12.53 minutes at tt, ss and ff, and about 10.6 at tt at the load of the run before it (11.63).

## Hand runs of the planned settling run

`signoff sim` of the loop bench at commit 46cebc8 (the planned, uncontinued settling run, beta by the pulse bench's method at the run's code, the transistor run with four unmoved cycles and the model started from its fitted rest), in an uncommitted copy of signoff/siclo.toml with the loop's time-out raised to 90 minutes, tt and ss side by side on a machine running 9 to 13 jobs on 8 cores.

The loop bench took 69.49 CPU minutes at tt and 64.39 at ss. The settling step (phase response, fit, fitted response and settling run) took 30.21 and 26.42, of which the settling run itself 17.75 and 18.47 for 71 and 80 cycles at about 870 points a cycle and 16 to 17 ms a point. The phase response took 9.53 at tt, because calibration ended on another code than the first reading and the response was read again. These minutes were taken on a loaded machine and are two to three times a quiet machine's, but they show that the bench can't meet its 25-minute aim, nor its 40-minute time-out in CI, without a shorter settling run (the boost repair of design review C7) and cheaper presets.

## CI run of 8de0131

`.ci/run` on a clean clone of commit 8de0131 with an empty HOME. The machine also ran two to five other simulations during the first half of the run, so every CPU figure of it is high. The spec check took 4724 s of wall time.

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 11.95 | 11.56 | 12.56 |
| pump | 3.31 | 2.99 | 3.02 |
| quad | 0.46 | 0.45 | 0.74 |
| pulse | 21.41 | 21.55 | 24.23 |
| model | 20.70 | 19.37 | 23.03 |
| loop | stopped at 40 minutes, in the phase response read again at the calibrated code | stopped at 40 minutes, in the fitted deck's phase response | stopped at 40 minutes, in the settling run |
| fallback | stopped at 40 minutes, in the transistor run | the same | the same |
| logic | 1.17 | | |

The loop bench's hand runs of the same code took 69 and 64 CPU minutes at tt and ss on a loaded machine (section above), so the loop bench needs a shorter settling run, which the boost repair of design review C7 gives, and cheaper presets before it can finish in CI. The fallback bench's transistor run of 20 cycles took 26 to 31 CPU minutes by hand on a loaded machine.

## Hand runs on a quiet machine

`signoff sim` of the loop and fallback benches at one corner each, in a clone with a scratch copy of signoff/siclo.toml whose time-outs were raised to 120 minutes, on a machine that ran one to four simulations at a time and nothing else, CPU minutes as the benches printed them:

| Bench and commit | tt | ss | ff |
|---|---|---|---|
| loop, 301d77e | 19.47 (presets 4.80, settling step 9.79, transistor run 4.87) | | |
| loop, 5bfa599 (far walk) | 22.57 (5.09, 11.48, 5.97) | 22.70 (5.79, 10.21, 6.67) | 25.39 (6.93, 11.52, 6.92) |
| fallback, 301d77e | 8.77 (presets 1.23, free run 1.46, gain 0.38, transistor run 5.69) | 11.01 | 11.80 |

The same benches that stopped at their 40-minute time-outs in the CI run of 8de0131 take 19 to 25 and 9 to 12 CPU minutes on a quiet machine. That CI run shared the machine with up to five other simulations of work in progress, and its ring bench took 11.95 CPU minutes at tt against 1.9 in the design review's CI run of 689dbe0, six times as long for the same deck. The loop bench at ff is over its 25-minute aim by 0.4 minutes; the settling run there is planned at 90 cycles.
