# lock

The row holds lock_error_ps, the largest phase error over the last 20 reference cycles of the injected loop, to 25 ps at tt, ss and ff. At tt it reads the same figure as lock_typical, whose record (doc/attempts/lock_typical.md) holds the tt attempts. This record holds those at ss and ff.

## Current state

Met at every corner in the CI run of commit 50a0786 (`.ci/run` on a clean clone, README results table): lock_error_ps 3.80, 3.51 and 2.70 ps at tt, ss and ff, from settling runs of 66, 80 and 90 cycles planned by the model. The sections below are the history of the row, the figures of earlier trees and hand runs.

The state before that run:

The row has no CI figure since the two-run form. In CI the loop bench stops at its 24-minute time-out at every corner (CI of c86d82a, and the design review's CI run of 689dbe0), so the row stands on the pending list.

Outside CI the row is met at every corner on the two-run form.

| Corner | lock_error_ps | Run |
|---|---|---|
| tt | 5.13 | `signoff sim` of the loop bench, commit 689dbe0, time-out raised to 120 minutes |
| tt | 5.13 | `signoff sim` of the loop bench, commit 1359b6d |
| tt | 4.92 | `signoff sim` of the loop bench, commit a577827 with the fitted divider of 163975c |
| ss | 7.17 | the same, commit a577827 with the fitted divider of 163975c |
| ff | 3.25 | the same, commit a577827 with the fitted divider of 163975c |

Each run used a scratch copy of signoff/siclo.toml whose loop time-out was raised so that the bench could finish. At ss the settling run was still moving by 0.135 ps a cycle after 60 cycles (doc/attempts/lock_settled.md), and a whole-core run beside it read 3.5 ps higher over the same cycles (doc/attempts/review-loop-records.md).

## At ss, whole-core runs

In attempt 1 the calibrated code at ss was 10 and beta 0.14, half its value at tt. The phase error fell from 93 ps to 13 ps in eight cycles and then rose slowly, to 29.9 ps after 64 cycles, while vi fell by 1 mV. The integral pump's own zero sat with fb 46 ps late at ss, so the integral path kept moving vi until the error reached it, and with beta that low the pulses held the ring back only weakly.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first-cut blocks, calibrated code 10 | lock_error_ps 29.9, final error 27.3 ps, residual drift 0.19 ps a cycle | `benches/loop.py` at ss, 64 cycles, commit 5aa0c02 |
| 2 | balanced PFD and pumps, edge times at a 10 ps step (as attempt 3 at tt) | presets ran (band 6, calibrated code 11, vi preset 1.0605 V), then the injected loop run stopped at its second reference cycle with the nearest fb edge 11.1 ns away, because the dividers' first count after power-up was short and the bench had placed the reference against its first fb edge (design note on the dividers' first count) | `signoff sim signoff/siclo.toml loop --corner ss`, 32 cycles, commit 750b2ea |
| 3 | the bench checks that the dividers count a full cycle after the first fb edge, and otherwise starts the ring from its next phase | lock_error_ps 1.94, final error 0.42 ps, residual drift 0.217 ps a cycle, settled from cycle 7, beta 0.233, calibrated code 11 | `signoff sim signoff/siclo.toml loop --corner ss`, commit ad28c98 |

After attempt 1 both causes sat in the blocks. The PFD and integral pump together had a 43 to 46 ps zero, while the pump alone, driven by ideal up and dn pulses in its design bench, had its zero 33 ps the other way at tt, so the PFD's up and dn paths had to be balanced.

The sign-off run of commit ad1f4d9 gave no ss figures at all. Its pump-off injected run at code 13 started with fb 73 ps early, and after the first pulse fb was 7.53 ns late, six ring periods, so the settled error read 7.6 ns and the calibration walk ran down to code 0. It was read then as the divider slip of a pulse far from its crossing. The dividers' first count after power-up can also be short with no pulse at all, and that run did not record the fb edges before the first pulse, so which of the two caused it is not settled.

Attempt 3 met the row, with beta at 0.233, below the 0.25 that the review asks (design review L3). The CI run of commit f26f47e then read 22.71 ps at ss on the 32-cycle form, which counts the undershoot while the start error is removed (design review C2).

## At ff, calibration out of trim

The row at ff needs the injected loop, which the loop bench starts from the code that timing calibration reaches. In the first attempts the calibration walk reached code 0 with the drift reading unchanged, so the chip would have set status.cal_fail and stayed in fallback, and the bench stopped before the loop run.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first-cut pulsegen, replica of outbuf driven rail to rail | replica 256 ps shorter than pulse centre plus divider path at ff, about 18 codes of 14 ps, walk ended at code 0 | `benches/loop.py` at ff, commit b5435d2 |
| 2 | replica lengthened by an inverter pair with a gate load (133 ps at tt, 99 ps at ff) | still about 157 ps short at ff, and the pump-off run at code 8 slipped by six ring periods so beta could not be fitted | `benches/loop.py` at ff, commit 5aa0c02 |
| 3 | balanced PFD and pumps, edge times at a 10 ps step in the core and tight tolerances in the trim deck, replica unchanged | replica 1313.6 ps against a divider delay of 800.4 ps, so the aligned pulse centre (513 ps) lay 42 ps before code 0 (555 ps), the pump-off run at code 0 settled with fb 107 ps late (beta 0.28), and the walk ended at code 0 | `signoff sim signoff/siclo.toml loop --corner ff`, commit c99f4c1 |
| 4 | the replica's buffer copy driven by a ring stage on a follower of vr (design note on the replica ring stage) | calibrated code 7, lock_error_ps 12.14, beta 0.388 from the pump-off fit | CI run of commit f26f47e (`make test`), 32-cycle form |

Driven by the ring's own node waveforms, the real outbuf takes 391, 382 and 402 ps from the stage-1 crossing to its output at tt, ss and ff, because the ring's swing follows its virtual supply. The replica's copy of outbuf was driven rail to rail and took 218, 285 and 168 ps, so the replica ran fast at ff and slow at ss, and a fixed delay could not centre both. Attempt 3 changed nothing in the replica, and its accurate edge times confirmed the gap. Attempt 4 gives the copy the ring's swing.

In attempt 2 the pump-off injected run at code 8 did not settle at all. After the first pulse the fb edge moved by 7.47 ns, six ring periods. The pulse at code 8 landed about 160 ps from the stage-1 crossing at ff, and the slip was read then as an extra edge at the stage-1 buffer. Whether it came from the pulse or from the dividers' short first count is not settled, because that run did not record the fb edges before the first pulse. The loop bench of commits 750b2ea and ad28c98 ended at ff as attempt 3 did, and those runs changed nothing aimed at ff, so they are not counted as attempts.

## The two-run form at ss and ff

| Attempt | Change | Figure | Run |
|---|---|---|---|
| ss 4 | settling run from the ss presets (band 4, beta 0.168, settled error 44.1 ps at code 9, calibrated code 7, vi preset 1.1082 V), fit met in its fourth round (beta 0.163, settled error 44.4 ps), 60 cycles | lock_error_ps 7.17, residual drift 0.135 ps a cycle, settle cycle 30, final error −5.31 ps | `signoff sim signoff/siclo.toml loop --corner ss`, commit a577827 with the fitted divider of 163975c |
| ff 5 | the same bench at ff | lock_error_ps 3.25, residual drift 0.021 ps a cycle, settle cycle 17, final error −2.87 ps after 60 cycles | `signoff sim signoff/siclo.toml loop --corner ff`, commit a577827 with the fitted divider of 163975c, loop time-out raised to 300 minutes |

Both runs used a scratch copy of the configuration with the loop time-out raised. At ff calibration reached code 3, three codes below the predicted 6.58, so the first try of this run stopped when the walk left the measured codes. The bench now measures every code that the walk reaches (design note on the calibration walk past the predicted trim codes).

The ff run in full:

| Figure | Value |
|---|---|
| beta, settled error at code 7 (whole-core pump-off run) | 0.388, 42.8 ps |
| calibrated code, vi preset | 3, 1.1593 V |
| fit rounds (pull, neutral rad, beta, settled error ps) | 1.967, 0, 0.310, 16.5; 1.967, −0.132, 0.295, 45.7; 2.766, −0.120, 0.415, 39.4; 2.534, −0.127, 0.380, 41.9 |
| lock_error_ps, residual drift, settle cycle | 3.25 ps, 0.021 ps a cycle, 17 |
| settling run's final error | −2.87 ps after 60 cycles |
| transistor run: start error, transistor_error_ps, count errors | 4.92 ps, 4.63 ps, 0 |
| spur, power | −43.83 dBc, 5.975 mW |
| step_error_pct | 14.2 |
| CPU | 112.6 minutes (presets 24.1, settling fit and run 54.1, transistor run 26.7) |

## Hand runs of the planned settling run

`signoff sim` of the loop bench at commit 46cebc8 (the planned, uncontinued settling run, beta by the pulse bench's method at the run's code, the transistor run with four unmoved cycles and the model started from its fitted rest), in an uncommitted copy of signoff/siclo.toml with the loop's time-out raised to 90 minutes, tt and ss side by side on a machine running 9 to 13 jobs on 8 cores.

| Corner | lock_error_ps |
|---|---|
| tt | 3.42 |
| ss | 3.51 |

ff was not run.
