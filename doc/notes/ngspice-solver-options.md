# Device bypass and KLU do not make the benches cheaper

Every bench of the whole core spends about three quarters of its CPU in device evaluation, so we tried the two ngspice options that act on it or on the solver, on the whole-core free-run deck of the loop bench at tt (20 ns at the 10 ps step, 2021 time points, the same 3.7 Newton iterations a point in each run) and on the ring bench.

| Options | Whole core, transient CPU (s) | Ring bench at tt |
|---|---|---|
| none | 41.6 | 3.95 CPU minutes, every row met |
| `klu` | 39.0 | over 9.5 CPU minutes when stopped, against 3.95 |
| `bypass=1` | 34.4 | failed: "frequency does not rise with vi in margin check 3" |

- Device bypass skips a transistor's evaluation when its terminal voltages move less than the tolerances. That saved 17 % on the whole core, but the ring bench's tuning-curve check then read a frequency that did not rise with vi, so bypass changes figures that the benches rely on. It is not used.
- KLU saved 6 % on the whole core and made the ring bench more than twice as slow. It is not used either.

The runs were plain ngspice on the loop bench's free-run deck from the CI run of e70fcc2, cut to 20 ns, and `signoff sim signoff/siclo.toml ring --corner tt` with `[spice] options` set to each choice in a scratch copy of the configuration, on commit a577827. The ring bench runs shared the machine with seven other simulations, which slowed the unchanged whole-core deck by 18 % in a rerun, far less than the KLU ring bench's loss.
