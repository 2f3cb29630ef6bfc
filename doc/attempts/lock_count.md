# lock_count

The row holds count_errors of the loop bench at 0 at tt, ss and ff. It counts the fb periods of the transistor run that do not hold N ring periods (16 at 800 MHz).

## Current state

Met at every corner in the CI run of commit 50a0786 (`.ci/run` on a clean clone, README results table): count_errors 0 at tt, ss and ff over the transistor run. The sections below are the history of the row, the figures of earlier trees and hand runs.

The state before that run:

The row has no CI figure, because in CI the loop bench stops at its 24-minute time-out (CI of c86d82a, and the design review's CI run of 689dbe0). Every transistor run recorded so far counted 0, so the row misses only for want of a CI run.

| Corner | count_errors | Run |
|---|---|---|
| tt | 0 | `signoff sim` of the loop bench, commit 689dbe0, time-out raised to 120 minutes |
| tt | 0 | `signoff sim` of the loop bench, commit 1359b6d, primed start |
| tt, ss, ff | 0, 0, 0 | `signoff sim` of the loop bench, commit a577827 with the fitted divider of 163975c |

Each run used a scratch copy of signoff/siclo.toml with the loop time-out raised.

## Attempts

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | transistor run from the presets | 0 at tt | `signoff sim signoff/siclo.toml loop --corner tt --out build/loop-tt`, commit 51753ad |
| 2 | the same at ss, repeated by a script outside the repository, without and then with the tool's start-up file | 0 in both | commit cfe934e |
| 3 | transistor run from the settled state | 0 at tt, ss and ff | `signoff sim signoff/siclo.toml loop --corner C`, commit a577827 with the fitted divider of 163975c |
| 4 | primed start | 0 at tt | `signoff sim` of the loop bench at tt, commit 1359b6d |

Before the transistor run existed, two whole-core runs lost count. The pump-off injected run at ff of commit 5aa0c02 and the one at ss of the sign-off run of commit ad1f4d9 each moved fb by six ring periods after the first pulse. A pulse far from its crossing and the dividers' short first count after power-up are both possible causes, and neither run recorded the fb edges that would tell them apart (doc/attempts/lock.md). The bench now checks the dividers' first count, and the pulse bench sweeps the pulse over a ring period and counts the fb periods (doc/attempts/divider_slips.md).

## Hand runs of the planned settling run

`signoff sim` of the loop bench at commit 46cebc8 (the planned, uncontinued settling run, beta by the pulse bench's method at the run's code, the transistor run with four unmoved cycles and the model started from its fitted rest), in an uncommitted copy of signoff/siclo.toml with the loop's time-out raised to 90 minutes, tt and ss side by side on a machine running 9 to 13 jobs on 8 cores.

count_errors read 0 at tt and ss. ff was not run.
