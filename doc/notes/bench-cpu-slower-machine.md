# Bench CPU on a slower machine

In the .ci/run of commit 4e4106b the command benches took 1.5 to 1.7 times the CPU of the CI run of fddc7d2 (the ring and quad deck benches about the same), and the loop bench reached its 40-minute time-out at tt, ss and ff in its transistor run. By the times of the files in the loop bench's run folder at tt, the presets ended after about 18 minutes and the settling run after 14 more, so the transistor run had 8 minutes left. The calibration step benches took 31.5 to 35.1 CPU minutes a corner and the fallback bench 26.4 to 30.1, whose transistor run cost 25.5 ms a time point.

We cut the CPU without changing what a bench simulates:

- The whole core's transients and the settling deck run with ngspice's KLU solver (design note on the ngspice solver options). It cut the fallback bench's transistor run from 18.38 to 12.27 CPU minutes at tt and printed the same figures.
- The whole-core free run reads three cycles after its first 25 ns in place of five. Over the free-run records of that CI run, the shorter window read the drift within 0.14 ps a cycle, the divider and replica delays within 0.2 ps and vrr within 0.1 mV at tt, ss and ff. The fitted deck's free run, which uses the same count, read its drift within 0.16 ps a cycle. Each free run is 40 ns shorter, about 1.2 CPU minutes in each of the loop, fallback and calibration benches.
- The loop bench's sensor search starts from two skews in place of four (design note on the drift sensor's zero read on a coarse grid), which saves two sense runs.
- The loop bench reads the pulse's phase response entirely on the walk's deck, whose divider is a capacitor, since none of its figures reads fb. The sweep then costs about half as much.

## Hand runs

`signoff sim` of each bench at one corner with patience 2 in a scratch copy of the configuration, so that the time-out could not stop it, on bdf5931 with the changes in turn. Two to four benches ran at a time. CPU minutes:

| Bench, corner | Changes | Total | Largest steps |
|---|---|---|---|
| fallback, tt | KLU | 19.87 (26.86 in the CI run) | transistor run 12.27, free run 3.90 |
| model, tt | KLU | 8.55 (10.77) | alignment 3.56, whole-core gain 2.21 |
| calibration_low, tt | KLU | 25.03 (33.67 for the same bench beside it without KLU) | calibration step 18.99 (25.96) |
| calibration_high, ff | KLU, free run | 24.65 (35.08) | calibration step 19.76 |
| loop, tt | KLU | 38.06 | settling run 11.19, transistor run 11.22, response 3.69, sensor 3.61 |
| loop, ss | KLU, free run, sensor search | 36.62 | settling run 13.16, transistor run 11.41, response 3.70 |
| loop, tt | all four | 36.06 | settling run 11.81, transistor run 10.89, response 3.12, sensor 2.94 |
| loop, ff | all four | 36.28 | settling run 10.78, transistor run 10.72, response 3.47, sensor 2.98 |

Every figure of the fallback, model and calibration benches came out as in the CI run of 4e4106b, except kv_vp_followed (292.4 against 291.9 MHz/V in the fallback bench, 291.6 against 292.3 in the model bench) and, with the shorter free run, the calibration bench's fallback lock at ff (within 2.17 ps drifting 0.429 ps a cycle, against 2.22 and 0.384). The loop bench read the same band, codes, beta and neutral point at tt and ff as in that CI run, and the sensor's flip at the same +11 ps. Its rows moved little: lock_error_ps read 0.72, 1.79 and 1.42 ps at tt, ss and ff against 0.77, 1.79 and 1.56 in that CI run (residual_drift_ps 0.018, 0.010 and 0.002). The transistor run, which that CI run did not finish, read transistor_error_ps 7.42, 11.14 and 8.47 ps (ss before the walk's deck), spur_dbc -50.00, -47.83 and -36.21 dBc and step_error_pct 5.0, 5.6 and 4.3 %, against 7.44, 11.13 and 8.55 ps, -49.69, -47.99 and -36.07 dBc and 4.7, 6.5 and 5.2 % in the CI run of fddc7d2.

The settling run's length and the transistor run's 16 cycles are set by the architecture, so at this machine's speed the loop bench at ss stays near 37 CPU minutes with few other simulations running, over the third in hand of its 40-minute time-out. The pending item cpu-shares holds that.

In the CI run of commit a6a9aee, which has these changes, every bench finished at every corner and .ci/run took 56.8 minutes of wall time. The loop bench took 32.09, 33.96 and 32.17 CPU minutes at tt, ss and ff (settling run 9.37, 11.89 and 10.34, transistor run 10.74, 10.42 and 10.01), the fallback bench 17.93, 18.52 and 20.00, and the calibration step benches 18.59 to 21.72. The pulse bench, which none of the changes touches, took 10.81, 10.09 and 11.77 against 11.66, 11.42 and 12.47 in the .ci/run of 4e4106b, so that machine ran at about the same speed.
