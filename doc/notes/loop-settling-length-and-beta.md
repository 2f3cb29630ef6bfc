# Settling run length and beta in the loop bench

The loop bench measures beta as the pulse bench does and fits the behavioural ring to the measured phase response. The settling run then runs a count of cycles that the model fixes before the run starts, and it is never continued.

## Beta and the fitted ring

The phase response is measured in the pulse bench's ring deck (transistor ring, outbufs, dividers and pulse generator) at the band and vi offset of the loop's presets and at the trim code that the run uses. A short free run gives the ring's own period there, then the sweep puts a pulse on every sixteenth of the period and the walk steps through the rising zero. beta is the slope of the phase step against the pulse position within T/32 of the neutral point. The code is first the one that calibration reaches with a neutral point 15 ps before the crossing. If the measured neutral point moves calibration to another code, the response is measured again there.

- The neutral point also gives the settled error at every code (fb late by the pulse centre less the neutral point, plus the divider delay, less the replica delay), so the whole core's pump-off injected run is no longer made.
- The fitted ring takes the measured steps as a table and its own beta is measured in the same ring deck with the fitted blocks swapped in (design note on the fitted settling deck).
- The model that plans the run and the comparison with the transistor run take this beta, the slope, which is what the model's equations use.

## Run length

The model (siclo/model.py) runs from the same start as the settling run, fb 150 ps late at the first comparison and vi at the model's own equilibrium plus any vi offset given to the bench, on this corner's measured band frequencies, K_V at both window ends, pump currents, R_P, C_P, C_I, beta and trim step. The settle cycle is the first cycle from which the error moves by less than 0.1 ps from each cycle to the next, within 400 cycles. The run lasts that cycle plus 20, and at least 36 cycles, so that the 20-cycle tail and the 16-cycle drift fit both fit in it.

residual_drift_ps is the size of the slope over the last 16 cycles, and a note line gives its sign. A run that has not settled at its last cycle still prints the unsettled note.

## Results

Runs of `signoff sim signoff/scratch.toml loop --corner tt` and `--corner ss` at commit 538541c, where scratch.toml is an uncommitted copy of signoff/siclo.toml with the loop's minutes raised to 90. Both ran together on a machine loaded to about 13 on 8 cores, and both were stopped by the 90 minutes during the transistor run, so the bench printed no CPU minutes. The settling figures below had been printed.

| Figure | tt | ss |
|---|---|---|
| beta, slope within T/32 of the neutral point | 0.216 | 0.186 |
| code of the phase response | 6 (first 8, which gave 0.199) | 9 |
| neutral point after the stage-1 crossing | −16.7 ps | −7.9 ps |
| beta of the fitted deck, same measurement | 0.216 | 0.184 |
| neutral point of the fitted deck | −17.6 ps | −6.8 ps |
| calibrated code | 6 | 9 |
| model's settle cycle | 51 | 60 |
| settling cycles planned and run | 71 | 80 |
| lock_error_ps | 3.40 | 3.46 |
| residual_drift_ps | 0.042, fb later each cycle | 0.036, fb later each cycle |
| settle_cycle | 26 | 27 |
| final error | −2.93 ps | −2.96 ps |
| first comparison | 101.8 ps | 72.8 ps |

Both runs settled within the count the model planned. The pulse bench's slope on the same circuits read 0.215 and 0.183 at tt and ss at the review of commit 689dbe0, where the loop bench's secant read 0.270 and 0.168. At tt beta moved from 0.199 to 0.216 between codes 8 and 6, so the code matters.

- The transistor pumps settle more slowly than the model at tt: the error last moved by 0.1 ps a cycle at cycle 62, against 51 in the model. The 16-cycle drift at the run's end was still under half the limit.
- The first comparison came 48 to 77 ps short of the 150 ps that the held-off search placed, as it did before (77.4 ps in the earlier tt run of the design note on the fitted settling deck). The plan starts the model at 150 ps, so it is slightly long.

## CPU

Wall time of each session, read from the times of its deck and log files. On that machine ngspice had about 92 % of the wall time as CPU.

| Step | tt, minutes | ss, minutes |
|---|---|---|
| phase response (free run, sweep, walk) | 8.3 and 7.6 (two codes) | 8.9 |
| fitted deck's free run | 2.2 | 2.3 |
| fitted deck's phase response | 3.6 | 3.8 |
| settling run | 29.7 (71 cycles, 61524 points) | 33.1 (80 cycles) |
| whole settling step | 51.5 | 48.1 |

The settling run took 29 ms a time point against 18 ms in the loaded runs of the design note on the fitted settling deck, and about 870 points a cycle as before. At 18 ms a point the step would take about 32 minutes at tt and 30 at ss, well above the 12 and 15 minutes it aims at. The run itself is most of it, and its length is set by the slow mode, since the slope of 0.216 is smaller than the 0.270 that the secant gave.
