# logic_bench

The bench runs 37 cases in 0.81 CPU minutes (`signoff sim signoff/siclo.toml logic --corner tt`, commit e0253ef). One case fails, frequency_step, so logic.failures reads 1, and unknown_outputs reads 0. The case stays in as a listed miss until the vi monitor is built.

The same case failed in the same way when the bench ran 19 cases (working tree on top of 0fe5a1a, with siclo/plant.py as of 20:20 UTC).

## Attempt 1: frequency_step

The ring is stepped +30% after injected lock, which no vi in band 3 can reach. The logic does what the plan asks. Lock is lost 20 cycles after the step, injection is dropped and fallback lock is declared 64 cycles later. The proportional path holds the counts exact with vi at its low swing limit and a static phase error of 0.58 ns, so the count test can't tell this state from a true fallback lock. Calibration then sees drift = 0 at every code, reaches code 15 and ends in cal_fail, and the band never steps.

With the same plant, steps of −4, −10, +10 and +20% were held with exact counts and no loss of lock. A −20% step loses lock, times out in fallback, steps the band up and recalibrates to injected lock, and it runs as its own case (frequency_step_down), which passes. Two things could close frequency_step:
- The plant limits vp to the pump's output swing (asked of the model's owner), so that a step beyond the window times out in fallback and the band steps.
- The logic treats a calibration that runs off the trim range in fallback lock as a sign of a railed vi and steps the band in the direction of the last drift before it recalibrates. That departs from the plan's cal_fail rule and needs a decision first.
