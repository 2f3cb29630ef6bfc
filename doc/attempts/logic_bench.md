# logic_bench

The row holds the logic bench's failed checks at 0. The bench runs the RTL of siclo_ctrl around the cycle-level plant.

## Current state

The row is missed by one listed case, frequency_step. `signoff sim signoff/siclo.toml logic --corner tt` at commit e0253ef read 1 failure in 37 cases and no unknown output after reset, in 0.81 CPU minutes. The vi monitor that the design review asks for (C9) is not built, so the case stays a listed miss.

The design review (E5, F4) found that with fb on the sampling edge n12 and n14 never reached injected lock and n16 locked on band 2 at cycle 900, because lock asked for exact counts. Lock now accepts a count within one over two windows, and injected lock within one over 64 cycles, and the sampling-edge cases at every ratio over 12 seeds pass (doc/notes/logic-bench-mutations.md).

## Attempt 1: frequency_step

The bench then ran 19 cases (`signoff sim signoff/siclo.toml logic --corner tt`, working tree on top of 0fe5a1a, with siclo/plant.py as of 20:20 UTC). One case failed, frequency_step, so logic.failures read 1.

The ring is stepped +30% after injected lock, which no vi in band 3 can reach. The logic does what it was designed to do. Lock is lost 20 cycles after the step, injection is dropped and fallback lock is declared 64 cycles later. The proportional path holds the counts exact with vi at its low swing limit and a static phase error of 0.58 ns, so the count test can't tell this state from a true fallback lock. Calibration then sees drift = 0 at every code, reaches code 15 and ends in cal_fail, and the band never steps.

With the same plant, steps of −4, −10, +10 and +20% were held with exact counts and no loss of lock. A −20% step loses lock, times out in fallback, steps the band up and recalibrates to injected lock, and it runs as its own case (frequency_step_down), which passes. Two things could close frequency_step:

- The plant limits vp to the pump's output swing, so that a step beyond the window times out in fallback and the band steps.
- The logic treats a calibration that runs off the trim range in fallback lock as a sign of a railed vi and steps the band in the direction of the last drift before it recalibrates. That departs from the cal_fail rule and needs a decision first.

The design review (C9) chose a third way, a monitor that compares vi with vhi and vlo and steps the band after 32 cycles at a limit. It is a circuit and logic repair that is not built.

## Later runs

| Run | Cases | Failures | Unknown outputs after reset |
|---|---|---|---|
| CI run of commit f26f47e | 19 | 1 | 0 |
| `make logic`, commit 39c7d4d | 31 | 1 | 0 |
| CI run of commit e70fcc2 | 31 | 1 | 0 |
| `signoff sim signoff/siclo.toml logic --corner tt`, commit 689dbe0 | 31 | 1 | 0 |
| `signoff sim signoff/siclo.toml logic --corner tt`, commit e0253ef | 37 | 1 | 0 |

The failing case in each is frequency_step.
