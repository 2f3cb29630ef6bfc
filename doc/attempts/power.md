# power

The row holds power_mw of the loop bench, the power at 800 MHz in injected mode, to 12 mW at tt, the corner at which the specification states power.

## Current state

Met in the CI run of commit 50a0786 (`.ci/run` on a clean clone, README results table): power_mw 5.985 mW at tt over the transistor run's last 8 cycles. The sections below are the history of the row, the figures of earlier trees and hand runs.

The state before that run:

The row has no CI figure since the two-run form, because in CI the loop bench stops at its 24-minute time-out (CI of c86d82a, and the design review's CI run of 689dbe0). Outside CI it reads 5.985 mW at tt in every run since commit 51753ad (`signoff sim` of the loop bench at tt, commits a577827 with the fitted divider of 163975c, 1359b6d and 689dbe0, each with the loop time-out raised in a scratch copy of signoff/siclo.toml).

Every figure is on the schematic with wire estimates. The design review (DR19) carries the power after layout under the ring's I^0.6 law from measured currents, about 9.0 mW for a drawn ring at 0.7 of the schematic's speed and 10.5 mW at 0.6. No ring is drawn yet.

## Figures by run

No attempt has been aimed at the power. The figures below followed the changes made for the lock rows. The ss and ff figures are given because the bench prints them, although the row is judged at tt alone.

| Run | tt (mW) | ss (mW) | ff (mW) |
|---|---|---|---|
| `benches/loop.py`, commit 5aa0c02 | 5.77 | 5.95 | |
| `signoff run signoff/siclo.toml` (make test), commit ad1f4d9 | 5.78 | | |
| `signoff sim ... loop`, commits 750b2ea and ad28c98 | 5.779 | 5.966 | |
| `signoff sim ... loop --corner tt --out build/E/run-tt-2`, working tree on top of 0fe5a1a | 5.986 | | |
| CI run of commit f26f47e | 5.986 | 6.177 | 5.975 |
| transistor run from the presets, commit 51753ad at tt and a script outside the repository at ss, commit cfe934e | 5.985 | 6.174 without the tool's start-up file, 6.176 with it | |
| `signoff sim ... loop --corner C`, commit a577827 with the fitted divider of 163975c | 5.985 | 6.176 | 5.975 |
| whole core beside the ss settling run, working tree of commit a3b708b | | 6.176 | |
| `signoff sim ... loop --corner tt`, commit 1359b6d | 5.985 | | |

## Hand runs of the planned settling run

`signoff sim` of the loop bench at commit 46cebc8 (the planned, uncontinued settling run, beta by the pulse bench's method at the run's code, the transistor run with four unmoved cycles and the model started from its fitted rest), in an uncommitted copy of signoff/siclo.toml with the loop's time-out raised to 90 minutes, tt and ss side by side on a machine running 9 to 13 jobs on 8 cores.

power_mw read 5.985 mW at tt and 6.183 mW at ss.
