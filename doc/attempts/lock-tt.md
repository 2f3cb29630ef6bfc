# Injected lock at tt: the loop settles short of the pump's zero

The row lock_typical holds the largest phase error over the last 20 reference cycles of the injected loop at tt to 25 ps. The loop settles within about ten cycles, but not at zero. The integral path rests where the PFD and integral pump deliver no net charge, which is with fb 43 ps late at tt, and the pulses and the proportional path hold the loop 15 to 20 ps short of that point. The margin to 25 ps is then a few ps, and it moves with the calibrated code.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first-cut blocks, replica lengthened, calibrated code 5, trim delays read at a 25 ps step | lock_error_ps 23.7, final error 22.9 ps, residual drift 0.01 ps a cycle, spur −60.5 dBc, 5.77 mW | `benches/loop.py` at tt, 64 cycles, commit 5aa0c02 |
| 2 | the same circuits, trim delays read at a 50 ps step, which moved the calibrated code to 6 | lock_error_ps 27.9, final error 26.8 ps, residual drift −0.17 ps a cycle, spur −41.2 dBc, 5.78 mW | `signoff run signoff/siclo.toml` (make test), 48 cycles, commit ad1f4d9 |

Attempt 1 met the row and attempt 2 did not, with no circuit changed between them, so the row is not met in a way that holds. The fix is in the PFD: its up and dn paths must be balanced so that the pump's zero moves to within a few ps of equal edges (a bench of the pump alone, driven by ideal pulses, puts its zero 33 ps the other way at tt). The pulse bench should read the trim delays at a 10 ps step.
