# lock_settled

The row holds residual_drift_ps of the loop bench, the drift of the injected loop's phase error per reference cycle over the last 16 cycles of the settling run, to 0.1 ps a cycle at tt, ss and ff.

## Current state

Met at every corner in the CI run of commit 50a0786 (`.ci/run` on a clean clone, README results table): residual_drift_ps 0.032, 0.041 and 0.001 ps a cycle at tt, ss and ff over the last 16 cycles of settling runs of 66, 80 and 90 cycles, with no continuation. The sections below are the history of the row, the figures of earlier trees and hand runs.

The state before that run:

The row has no CI figure since the two-run form, because in CI the loop bench stops at its 24-minute time-out (CI of c86d82a, and the design review's CI run of 689dbe0). Outside CI it is met at tt and ff and missed at ss, where the injected loop's slow mode is still moving after 60 cycles. The slow mode itself is recorded under review-dr14 (doc/attempts/review-dr14.md).

| Corner | Residual drift (ps a cycle) | Cycles | Run |
|---|---|---|---|
| tt | 0.074 | 60 | `signoff sim` of the loop bench, commit 689dbe0, time-out raised to 120 minutes |
| tt | 0.074 | 60 | `signoff sim` of the loop bench, commit 1359b6d |
| tt | 0.067 | 60 | `signoff sim` of the loop bench, commit a577827 with the fitted divider of 163975c |
| ss | 0.135, unsettled | 60 | the same, commit a577827 with the fitted divider of 163975c |
| ff | 0.021 | 60 | the same, commit a577827 with the fitted divider of 163975c |

Each run used a scratch copy of signoff/siclo.toml with the loop time-out raised.

Since commit c4d961f the bench continues an unsettled run 15 cycles at a time up to 90. Each continuation restarts the deck from vi and vp alone, and its first comparison jumps by 14 to 15 ps at ss (design note on the settling run's continuation). A hand run of the loop bench at ss made for the design review with the time-out raised settled from −17 to −4.45 ps by cycle 59 at 0.136 ps a cycle. Each join then stepped it to about +10 ps, and the bench printed a drift of −0.359 ps a cycle, which signoff can't judge against the row's lone maximum because it meets it only by its sign. That figure describes the joins and not the loop, so the continuation must go (design review E2).

## Attempts

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | 32-cycle whole-core runs from the presets with a 150 ps start error | 0.28, 0.55 and 0.29 ps a cycle at tt, ss and ff, each run marked unsettled by the bench | CI run of commit f26f47e |
| 2 | settling run on the fitted deck, 40 cycles at tt | 0.371 ps a cycle, final error still rising | script outside the repository on the presets of the loop bench, commit b67130f (doc/attempts/lock_typical.md, attempt 4) |
| 3 | the fitted divider drives fb through the kit buffer, 60 cycles | 0.067 ps a cycle at tt | the same script, working tree of commit 163975c |
| 4 | the loop bench with the settling run of attempt 3, at every corner | 0.067, 0.135 and 0.021 ps a cycle at tt, ss and ff | `signoff sim signoff/siclo.toml loop --corner C`, commit a577827 with the fitted divider of 163975c |
| 5 | governed settling deck and primed transistor run | 0.074 ps a cycle at tt | `signoff sim` of the loop bench at tt, commit 1359b6d |

In attempt 1 the figure was the tail of the undershoot after the start error had been removed, and the design review (C2) replaced that form by the settling run.

At ss in attempt 4 the tail is the injected loop's slow mode, which the model bench put at 22.1 cycles at ss with the boost of 3.9 in cp_int (CI run of e70fcc2). Sixty cycles left it moving by 0.135 ps a cycle. A run that settles needs about 85 cycles at ss (design review F1), or a boost that shortens the slow mode. The boost is a circuit repair that has not been built.

The settling run with the trim one code late at ss, continued to 90 cycles, showed the step at each join (doc/attempts/review-loop-records.md). The tt run started 10 mV off its preset was still moving by 0.67 ps a cycle after 60 cycles (same record).

An early end once settled plus 20 cycles was weighed for the bench's CPU. The governed tt record first meets that criterion at 55 cycles, so it would still run 60, and the change was not built (doc/attempts/cpu-shares.md).

## Hand runs of the planned settling run

`signoff sim` of the loop bench at commit 46cebc8 (the planned, uncontinued settling run, beta by the pulse bench's method at the run's code, the transistor run with four unmoved cycles and the model started from its fitted rest), in an uncommitted copy of signoff/siclo.toml with the loop's time-out raised to 90 minutes, tt and ss side by side on a machine running 9 to 13 jobs on 8 cores.

| Corner | residual_drift_ps | Planned cycles (model's settle cycle plus 20) | settle_cycle |
|---|---|---|---|
| tt | 0.017, fb later | 71 (51) | 26 |
| ss | 0.041, fb later | 80 (60) | 27 |

The run is no longer continued, so there is no join in either record. ff was not run.
