# Loop bench CPU: the settling step

The loop bench's share is 23 CPU minutes a corner. At tt it took 114, and 67 of them went to the settling step, about 28 in the fit of the fitted deck (a free run and five pump-off injected rounds) and 39 in the 60-cycle settling run. The fitted deck ran at a 10 ps step throughout (101 time points a ns), because the transistor pulse generator's timing scattered at 20 to 40 ps. Every change had to keep, from the same parameters, the pump-off injected run within 0.01 of beta and 1.5 ps of settled error, the free run's drift within 0.5 ps a cycle, and the settling run's lock_error_ps and final error within 1 ps of the 10 ps deck (4.93 and −3.91 ps).

The 10 ps deck read beta 0.285 and a settled error of 39.3 ps, a drift of 45.59 ps a cycle and a divider delay of 989.6 ps. We count time points a ns (wave length over stop time, held-off search included) and not wall time, because the machine was loaded.

| Change | Figures | Points a ns | Kept |
|---|---|---|---|
| 50 ps maximum step with the edge decks' tolerances (reltol 1e-4, trtol 1), no governor | beta 0.292, settled error 37.9 ps | 100.9 | no, no saving |
| 50 ps maximum step, a governor of one 13 GHz sine in a 4 ns window from 0.5 ns before each reference edge, search governed throughout | 0.275, 42.8 ps | 53.2 | no, 50 ps steps inside the window |
| the same with sine and cosine at 14 GHz | 0.285, 40.4 ps | 60.1 | replaced by the next |
| the same with the search ungoverned | 0.265, 45.6 ps, first fb edge 18 ps late | 36.8 | no |
| search governed by a window of ±1 ns about fb, read from the ring's state | 0.278, 41.9 ps | 41.0 | no, settled error 2.6 ps high |
| fb window from 0.5 ns before the stage-1 crossing to 0.5 ns after fb | 0.284, 40.6 ps; free run 46.05 ps a cycle and 989.8 ps | 40.3 | yes |
| the same with a reference window from 1 ns before the edge, 5 ns long | 0.285, 40.4 ps | 43.6 | no, 8 % more points for 0.2 ps |
| reference window from 0.3 ns before the edge, 2.8 ns long | 0.275, 43.5 ps | 36.3 | no, settled error 4.2 ps high |
| the kept deck, settling run of 60 cycles | lock_error_ps 5.08, final error −3.96 ps, settle_cycle 20, residual drift 0.063 ps a cycle | 42.6 | yes |
| first pull for a pulse acting 0.18 ns instead of 0.25 ns, pull and neutral angle corrected together in every round | fit met in 3 rounds instead of 5: (pull, neutral, beta, settled error) 1.747, 0, 0.280, 22.7 ps; 1.674, −0.091, 0.259, 43.5 ps; 1.712, −0.084, 0.266, 41.4 ps | | yes |
| both together, `settling_run` at tt from the first parameters | fit in 3 rounds, lock_error_ps 5.13, final error −4.08 ps, settle_cycle 21, residual drift 0.073 ps a cycle, settled at 60 cycles; 10.1 CPU minutes of fit and 15.8 of run | 43.0 (run) | yes |
| settling run ended once settled plus 20 cycles, judged at 40 and then every 10 | the governed tt record first meets the criterion at 55 cycles, so it would still run 60 | | not built |

The governed deck takes 82316 time points for the whole settling step at tt against 239872 for the 10 ps deck (fit 27870 against 111052, settling run 54446 against 128820). At equal CPU a point that is about 23 of the 67 minutes. The whole settling step took 26.0 CPU minutes on the loaded machine of these runs (18 to 23 ms a point) against 49.5 for the 10 ps deck's hand run on a quieter one.

Runs. Every run was made by a script outside the repository on the tool's tt header and netlist and the tt presets of the design note on the fitted settling deck, at a fixed parameter set (pull 1.8187, neutral −0.0801 rad, f_zero 0.80441 GHz, divider line 757.0 ps, the last fit round of the 10 ps run) except for the fit itself, which started from the first parameters. The trial decks were working trees on top of a3b708b, the kept deck and the fit the working tree of commit d323a3d, and the `settling_run` call that of commit 83d907e. The 10 ps figures are those of the settling run in the design note on the fitted divider's fb drive.
