# reference_spur

The row holds spur_dbc of the loop bench, the reference spur at 800 MHz in injected mode after timing trim, to −30 dBc at tt, ss and ff. Since the two-run form it is read over the transistor run.

## Current state

Met at every corner in the CI run of commit 50a0786 (`.ci/run` on a clean clone, README results table): spur_dbc −51.64, −45.77 and −43.92 dBc at tt, ss and ff over the transistor run's last 8 cycles. The sections below are the history of the row, the figures of earlier trees and hand runs.

The state before that run:

The row has no CI figure since the two-run form, because in CI the loop bench stops at its 24-minute time-out (CI of c86d82a, and the design review's CI run of 689dbe0). Outside CI it is met at every corner, with 12 dB to spare at ss.

| Corner | spur_dbc | Run |
|---|---|---|
| tt | −53.02 | `signoff sim` of the loop bench, commit 689dbe0, time-out raised to 120 minutes |
| tt | −53.02 | `signoff sim` of the loop bench, commit 1359b6d, primed start |
| tt | −53.05 | `signoff sim` of the loop bench, commit a577827 with the fitted divider of 163975c |
| ss | −42.34 | the same, commit a577827 with the fitted divider of 163975c |
| ff | −43.83 | the same, commit a577827 with the fitted divider of 163975c |

Each run used a scratch copy of signoff/siclo.toml with the loop time-out raised.

## Figures by run

No attempt has been aimed at the spur itself. It has followed the changes made for the lock rows, and every recorded run has met it.

| Run | Form | tt | ss | ff |
|---|---|---|---|---|
| `benches/loop.py`, commit 5aa0c02, first-cut blocks | whole core, 64 cycles | −60.5 | −45.9 | no loop run |
| `signoff run signoff/siclo.toml` (make test), commit ad1f4d9, trim read at a 50 ps step | whole core, 48 cycles | −41.2 | no figure | no loop run |
| `signoff sim ... loop`, commits 750b2ea and ad28c98, balanced PFD and pumps | whole core, 32 cycles | −45.74 | −39.63 | no loop run |
| `signoff sim ... loop --corner tt --out build/E/run-tt-2`, working tree on top of 0fe5a1a | whole core, 32 cycles | −60.98 | | |
| CI run of commit f26f47e | whole core, 32 cycles | −61.89 | −45.24 | −47.32 |
| `signoff sim ... loop --corner tt`, commit 51753ad, and a script outside the repository at ss, commit cfe934e | transistor run from the presets | −53.41 | −40.65 without the tool's start-up file, −42.28 with it | |
| `signoff sim ... loop --corner C`, commit a577827 with the fitted divider of 163975c | transistor run from the settled state | −53.05 | −42.34 | −43.83 |
| script outside the repository, working tree of commit a3b708b | whole core beside the ss settling run, 64 cycles | | −42.84 | |
| `signoff sim ... loop --corner tt`, commit 1359b6d | primed transistor run | −53.02 | | |

Two recorded runs moved the trim on purpose. The ss loop one code late, on the 32-cycle form (`LOOP_TRIM_OFFSET=1`, working tree on top of 0fe5a1a before commit da57275), read −59.52 dBc with beta 0.161. The ss settling run one code late on the two-run form had no transistor run, so it has no spur figure (doc/attempts/review-loop-records.md).

The design review (L6) worked the case of a code one step off at tt. The ring then ran 0.6 ps a period fast and each pulse pulled it back 9.1 ps, which gives −41 dBc instead of −60 dBc. The review (DR20) also expects a spur near −30 dBc at ss if cp_prop's current is cut on the edge that freezes vi. The tree does not cut it.

## Hand runs of the planned settling run

`signoff sim` of the loop bench at commit 46cebc8 (the planned, uncontinued settling run, beta by the pulse bench's method at the run's code, the transistor run with four unmoved cycles and the model started from its fitted rest), in an uncommitted copy of signoff/siclo.toml with the loop's time-out raised to 90 minutes, tt and ss side by side on a machine running 9 to 13 jobs on 8 cores.

spur_dbc read −51.62 dBc at tt and −45.77 dBc at ss. ff was not run.
