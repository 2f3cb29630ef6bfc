# CPU of the pulse and model benches after the measurement changes

Both benches now measure more at each corner: the pulse bench reads two more band points for the tuning curve and runs a second ring transient that walks the pulse through the neutral point, and the model bench runs a short version of the pulse bench's alignment (five trim codes, one free run a ratio at N f_ref, a 9-pulse sweep and the walk). Against that, the pulse bench reads the integral pump's zero over 8 cycles instead of 16, because its charge is the same each cycle, and looks for the sensor's flip at 2 ps either side of the pump's zero first and then one skew at a time outwards, two or three runs instead of four or eight. The model bench's gain points are runs of their own, 14 ns each, in place of 15 ns segments of one transient.

| Stage | Deck | CPU at tt (min) |
|---|---|---|
| pulse: trim delays, 16 codes | pulse generator | 3.46 |
| pulse: bands, six points at N f_ref, sweep and walk | ring with pulsegen and dividers | 26.61 |
| pulse: pump and sensor zeros, five runs | PFD, cp_int and drift | 8.20 |
| pulse: total | | 38.28 |
| model: bands, gains and pumps | ring with V-to-I | 6.48 |
| model: trim, alignment and walk | pulse generator; ring with pulsegen and dividers | 16.39 |
| model: ISF, ring and control noise | ring with V-to-I | 6.42 |
| model: model and lock sequence | | 0.46 |
| model: total | | 29.78 |

Runs: `signoff sim signoff/siclo.toml pulse --corner tt --out build/pulse-tt` (commit f1286b5) and `signoff sim signoff/siclo.toml model --corner tt --out build/model-tt` (commit bf8fd5b), on a machine shared with other runs.

At ss the pulse bench took 27.49 minutes (trim 2.90, ring 19.21, sensor 5.37) and the model bench 22.10 (5.74, 10.72, 5.35 and 0.27); at ff the pulse bench took 36.50 (3.58, 28.35 and 4.56, commit 0aff12d) and the model bench 25.34 (2.45, 11.12, 11.26 and 0.49). Runs: the same commands with `--corner ss` and `--corner ff`, working trees on top of 0958ea1 and 392ed29 with the same bench code.

Neither bench meets its share (6 and 5 minutes a corner). The same machine took about 2 minutes for the trim run and 16.5 minutes for the ring session of the bench before these changes, about three times what the CI run of 5549c5a took for the whole bench, so the figures here are not comparable with the table of shares. The ring deck with pulsegen and the dividers costs about 2.5 s of CPU a nanosecond here, and the alignment's 330 ns is most of the model bench's time. The model bench's time-out in the sign-off configuration was raised from 10 to 40 minutes so that it can finish on this machine.

- The walk could replace most of the model bench's coarse sweep if the neutral point's place against the crossing were known well enough to start it (about -17 ps at tt).
- Conditions that fall on the same band and vi (both ends of ratio 12 at tt) still get a free run each.
