# KLU on the whole core, and no device bypass

Every bench of the whole core spends most of its CPU in device evaluation and the matrix. We tried the two ngspice options that act on them. The whole core's transients and the settling deck now run with `.options klu`. Every other deck keeps the default solver, and so does every noise run, which KLU breaks.

## Runs on commit bdf5931

Plain ngspice on decks taken from the sign-off run folders of the .ci/run of 4e4106b, with the tool's start-up file beside them, each deck cut to its first transient. The runs of a row ran side by side on the 8-core machine, with one bench running beside them.

| Deck | Default solver (CPU s) | `klu` (CPU s) |
|---|---|---|
| whole core free run, 30 ns at the 10 ps step, 3027 points | 81.5 and 90.6 | 61.5 and 63.1 |
| settling deck (fitted ring, outbufs and dividers), first 50 ns | 5.16 | 3.57 |
| oscillator deck, one 30 ns run | 4.08 | 3.40 |
| sensor deck (PFD, cp_int and drift), one 337 ns run | 52.6 | 47.2 |
| ring and pulse deck, the phase response's sweep | 129 | 491 |

- On the whole core KLU cut the matrix factor time from 12.0 to 4.7 s and the load time from 49.8 to 43.6 s, with the same 11202 Newton iterations and 3027 time points.
- On the ring and pulse deck, KLU took 62768 Newton iterations for the first 30 ns of the sweep against the default solver's 11383, and 4132 time points against 3043. With the E source that sets vi from vmid replaced by a fixed source, KLU took the default's iterations and the same CPU, so the deck has nothing to gain from it.
- Looser tolerances (vntol 10 uV, abstol 0.1 nA, reltol 2e-3), gear and noopiter left the iterations within 3 % and the CPU within the spread of repeated runs, so they are not used.
- The fallback bench at tt with KLU (`signoff sim` with patience 2, bdf5931 with the solver change) printed every figure as the .ci/run of 4e4106b did, except kv_vp_followed at 292.4 against 291.9 MHz/V. Its transistor run took 12.27 CPU minutes against 18.38, and 17.0 ms a time point against 25.5.

## Earlier runs

On commit a577827, before the unit arrays were merged, KLU saved 6 % on a 20 ns whole-core run (41.6 against 39.0 s) and made the ring bench more than twice as slow. The ring bench still uses the default solver.

Device bypass (`bypass=1`) saved 17 % on the whole core at that commit, but the ring bench's tuning-curve check then read a frequency that did not rise with vi. Bypass changes figures that the benches rely on, so it is not used.
