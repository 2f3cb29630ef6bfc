# lock_transistor

The row holds transistor_error_ps of the loop bench to 25 ps at tt, ss and ff. It is the largest phase error over the last 8 of 16 reference cycles with every block on transistors, started from the settled state with the reference 50 ps late (design note on the transistor run with a reference step).

## Current state

Met at every corner in the CI run of commit 50a0786 (`.ci/run` on a clean clone, README results table): transistor_error_ps 1.09, 2.97 and 6.10 ps at tt, ss and ff over the last 6 of the transistor run's 16 cycles. The sections below are the history of the row, the figures of earlier trees and hand runs.

The state before that run:

The row has no CI figure, because in CI the loop bench stops at its 24-minute time-out (CI of c86d82a, and the design review's CI run of 689dbe0). Outside CI it is met at every corner.

| Corner | transistor_error_ps | Run |
|---|---|---|
| tt | 2.76 | `signoff sim` of the loop bench, commit 689dbe0, time-out raised to 120 minutes |
| tt | 2.76 | `signoff sim` of the loop bench, commit 1359b6d, primed start |
| tt | 2.79 | `signoff sim` of the loop bench, commit a577827 with the fitted divider of 163975c |
| ss | 6.01 | the same, commit a577827 with the fitted divider of 163975c |
| ff | 4.63 | the same, commit a577827 with the fitted divider of 163975c |

Each run used a scratch copy of signoff/siclo.toml with the loop time-out raised.

The design review (DR17, F2) found that the transistor run starts where the whole core is not in lock. With 15 to 30 ps a cycle of free drift at commit 5549c5a, a correct circuit could read 27 to 41 ps. The bench now sets the starting vi from a short whole-core free run and runs two unmoved cycles before the step. Two cycles give one usable difference, and the four unmoved cycles with the rest error fitted through the model's cycle map (F2) are not built yet.

## Attempts

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | transistor run from the presets (vi at the presets' equilibrium, vp at rest, fb placed at the pump's zero), no settling run yet | 2.81 ps at tt | `signoff sim signoff/siclo.toml loop --corner tt --out build/loop-tt`, commit 51753ad |
| 2 | the same at ss, the transistor run repeated by a script outside the repository from the printed presets, without the sign-off tool's ngspice start-up file | 13.39 ps at ss | commit cfe934e with the tool's ss header and netlist, 20.2 CPU minutes |
| 3 | attempt 2 under the tool's start-up file | 5.48 ps at ss | the same script and commit, 29.1 CPU minutes |
| 4 | transistor run from the settled state of the settling run | 2.79, 6.01 and 4.63 ps at tt, ss and ff | `signoff sim signoff/siclo.toml loop --corner C`, commit a577827 with the fitted divider of 163975c |
| 5 | a short prime pulse on the reference before the search, so that the replica's first placed edge is not late | 2.76 ps at tt | `signoff sim` of the loop bench at tt, commit 1359b6d |

Without the start-up file (SPICE_USERINIT_DIR, which sets ngbehavior=hsa for the kit) the oscillator deck at ss ran 0.2 to 0.45 MHz slower in every band than under the tool. At K_V of 319 MHz/V that is about 1 mV of vi, or about 7 ps a cycle of drift at the preset, so attempt 2 did not judge the circuit.

In attempt 4 the first comparison still read 20 to 50 ps off the settled error, because the replica's first edge after the held-off search came late (design note on the first reference edge of a transistor run). With the prime of attempt 5 the second comparison lands 0.5 ps from the placed error, but the first reads 42.6 ps off in injected mode, a cause not yet measured. The prime reaches the pulse generator with inj_en set, so it also fires an injection pulse before the search.

## Hand runs of the planned settling run

`signoff sim` of the loop bench at commit 46cebc8 (the planned, uncontinued settling run, beta by the pulse bench's method at the run's code, the transistor run with four unmoved cycles and the model started from its fitted rest), in an uncommitted copy of signoff/siclo.toml with the loop's time-out raised to 90 minutes, tt and ss side by side on a machine running 9 to 13 jobs on 8 cores.

transistor_error_ps, now over the last 6 of 16 cycles, read 1.06 ps at tt and 2.97 ps at ss, with no count error. ff was not run.
