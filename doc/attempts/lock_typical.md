# lock_typical

The row holds lock_error_ps of the loop bench, the largest phase error over the last 20 reference cycles of the injected loop, to 25 ps at tt. Since the two-run form it is read from the settling run.

## Current state

Met in the CI run of commit 50a0786 (`.ci/run` on a clean clone, README results table): lock_error_ps 3.80 ps at tt over the last 20 of 66 cycles of the settling run, which settled from cycle 25 with a drift of 0.032 ps a cycle. The sections below are the history of the row, the figures of earlier trees and hand runs.

The state before that run:

The row has no CI figure since the two-run form. In CI the loop bench stops at its 24-minute time-out before it prints anything (CI of c86d82a, and the design review's CI run of 689dbe0), so the row stands on the pending list. The cost of the bench is recorded in doc/attempts/cpu-shares.md.

Outside CI the row is met. The latest figure is 5.13 ps, settled, and the best 4.92 ps.

| Run | lock_error_ps | Residual drift (ps a cycle) | Final error (ps) |
|---|---|---|---|
| `signoff sim` of the loop bench, commit 689dbe0, time-out raised to 120 minutes | 5.13 | 0.074 | −4.06 |
| `signoff sim` of the loop bench at tt, commit 1359b6d, governed settling deck and primed start | 5.13 | 0.074 | −4.06 |
| `signoff sim` of the loop bench at tt, commit a577827 with the fitted divider of 163975c | 4.92 | 0.067 | −3.90 |

Each run used a scratch copy of signoff/siclo.toml whose loop time-out was raised so that the bench could finish. The run of 689dbe0 read the same figures as that of 1359b6d, in 88.66 CPU minutes on a machine that ran up to seven other simulations.

## Whole-core runs of 32 to 64 cycles

In attempts 1 and 2 the loop settled within about ten cycles, but not at zero. The integral path rested where the PFD and integral pump deliver no net charge, which was with fb 43 ps late at tt, and the pulses and the proportional path held the loop 15 to 20 ps short of that point. The margin to 25 ps was then a few ps, and it moved with the calibrated code.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first-cut blocks, replica lengthened, calibrated code 5, trim delays read at a 25 ps step | lock_error_ps 23.7, final error 22.9 ps, residual drift 0.01 ps a cycle | `benches/loop.py` at tt, 64 cycles, commit 5aa0c02 |
| 2 | the same circuits, trim delays read at a 50 ps step, which moved the calibrated code to 6 | lock_error_ps 27.9, final error 26.8 ps, residual drift −0.17 ps a cycle | `signoff run signoff/siclo.toml` (make test), 48 cycles, commit ad1f4d9 |
| 3 | PFD driving each pump switch pair make-before-break with identical halves, small regular PMOS up switches (pump's zero 1.8 ps at tt in the pump bench), edge times at a 10 ps step in the whole core and tight tolerances in the trim and sensor decks, calibrated code 4 | lock_error_ps 6.09, final error −3.28 ps, residual drift 0.238 ps a cycle, settled from cycle 7, beta 0.282 | `signoff sim signoff/siclo.toml loop --corner tt`, 32 cycles, commits 750b2ea and ad28c98 (the same figures) |

Attempt 1 met the row and attempt 2 did not, with no circuit changed between them, so the row was not met in a way that holds. The fix was in the PFD. Its up and dn paths had to be balanced so that the pump's zero moved to within a few ps of equal edges, because a bench of the pump alone, driven by ideal pulses, put its zero 33 ps the other way at tt.

Attempt 3 met the row. The error peaked at −6.1 ps at cycle 11 and then relaxed toward zero, −1.6 ps at cycle 32, so the bench's note that the run was unsettled (drift above 0.1 ps a cycle) marked a tail that was still shrinking. The tt loop deck of commit 750b2ea, run by hand with ngspice at a 5 ps step, read 10.6 ps (design review L6). That run kept the presets of the 10 ps bench, and the whole core's frequency error changes with the step, so it started about 2 mV off its equilibrium. Rerun whole at half the step, the bench moved lock_error_ps by 0.28 ps (design note on loop figures at half the time step).

With later circuits (cp_int's pump zero at −2.6 ps, the replica driven from the ring's virtual supply) the tt loop calibrated to code 6 and read lock_error_ps 13.02, final error −9.56 ps and residual drift 0.274 ps a cycle (`signoff sim signoff/siclo.toml loop --corner tt --out build/E/run-tt-2`, working tree on top of 0fe5a1a). The CI run of commit f26f47e read 12.87 ps at tt on the same 32-cycle form.

These 32-cycle figures count the undershoot while the 150 ps start error is removed, not a settled error, and the design review (C2) withdrew the form for that reason.

## The two-run form

The row is now judged on the settling run, with the ring, outbufs and dividers behavioural and fitted at the corner and every other block on transistors (design note on the fitted settling deck).

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 4 | settling run from the tt presets (band 3, calibrated code 6, vi preset 1.1014 V), fit met in its third round (beta 0.263, settled error 41.7 ps against 0.270 and 40.7 ps in the whole core), 40 cycles at the whole core's 10 ps step | lock_error_ps 26.51, residual drift 0.371 ps a cycle, settle cycle 22, final error 24.1 ps and still rising, so the run was unsettled and the row missed | `siclo/settling.py` called from a script outside the repository on the presets of `signoff sim signoff/siclo.toml loop --corner tt`, commit b67130f |
| 5 | the fitted divn drives fb through the transistor divider's kit buffer, the same presets, 60 cycles, fit met in its fifth round (beta 0.285, settled error 39.3 ps) | lock_error_ps 4.93, residual drift 0.067 ps a cycle, settle cycle 22, final error −3.9 ps, settled, so the row is met | the same script on the working tree of commit 163975c |
| 6 | the loop bench itself with attempt 5's divider | lock_error_ps 4.92, residual drift 0.067 ps a cycle, settle cycle 22, final error −3.90 ps | `signoff sim signoff/siclo.toml loop --corner tt`, commit a577827 with the fitted divider of 163975c, loop time-out raised in a scratch copy of the configuration |
| 7 | settling deck with a governed time step (10 ps only around the reference and fb edges), and a transistor run that starts with a prime pulse | lock_error_ps 5.13, residual drift 0.074 ps a cycle, final error −4.06 ps | `signoff sim <scratch copy of signoff/siclo.toml with the loop time-out raised to 300 minutes> loop --corner tt --out build/loop-tt`, commit 1359b6d |

In attempt 4 vi fell steadily, 0.83 mV below its preset by cycle 40, while fb was 7 to 26 ps late. The integral path therefore rested in this deck with fb more than 26 ps late, while the sensor deck put the pump's zero at −2.6 ps. The fitted divn drove fb from a behavioural source, and the PFD responds to that sharper edge 34 ps earlier than to the kit buffer's (design note on the fitted divider's fb drive). Attempt 5 drives fb through the same buffer as the transistor divider and settles near the pump's zero.

The settling step of attempt 7 alone, called as `settling_run` from the tt presets on commit 83d907e, read lock_error_ps 5.13, final error −4.08 ps and 0.073 ps a cycle (design note on the fitted settling deck).

The run started 10 mV off its vi preset (design review DR7) is recorded in doc/attempts/review-loop-records.md.

## Hand runs of the planned settling run

`signoff sim` of the loop bench at commit 46cebc8 (the planned, uncontinued settling run, beta by the pulse bench's method at the run's code, the transistor run with four unmoved cycles and the model started from its fitted rest), in an uncommitted copy of signoff/siclo.toml with the loop's time-out raised to 90 minutes, tt and ss side by side on a machine running 9 to 13 jobs on 8 cores.

lock_error_ps read 3.42 ps at tt, with the error settled from cycle 26 of 71 planned cycles and a final error of −3.04 ps.
