# calibration_lock_error

The row (benches/calibration.toml, `make calibration-lock`) carries one calibration step from fallback lock on the whole core on into INJECT_LOCK in siclo_ctrl's order, at the code two below the aligning code that the presets predict, and holds the largest phase error over the last 8 of 40 injected cycles to the lock row's 25 ps. Its spur row, calibration_lock_spur, holds the same cycles to −30 dBc. It takes 50 to 60 CPU minutes a corner on a loaded machine, so it is a make target and not a CI bench.

## Current state

The row is met at tt and ff and missed at ss: 2.76, 64.43 and 2.09 ps, with the spur at −39.92, −40.53 and −54.17 dBc, met everywhere. At the entry vi falls by about 4 mV within 10 ns at tt and ss, and at ss the injected loop, with beta 0.195, swings from −166 to +230 ps and is still moving 13.9 ps a cycle after 40 cycles (design note on the drift sensor's reset). The pending item calibration-lock-ss holds the miss.

## Attempts

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | none: the circuits of the calibration bench's commit, the sensor's reset on vmid | 1727.53 ps at tt, fb swinging between −1.9 and +2.2 ns; ss and ff not run | `signoff sim` of a scratch copy of benches/calibration.toml with the time-out raised, calibration_lock at tt, commit 86427a7 with the fallback drift bound at 0.4 ps, figures from its record through the bench's step_figures |
| 2 | the sensor's reset on a follower of vmid | 2.76, 64.43 and 2.09 ps at tt, ss and ff | the same, at tt, ss and ff, commit 86427a7 with the follower |
