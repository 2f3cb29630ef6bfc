# jitter_injected

## First model run
Nothing was changed in the circuits. The estimate combines the ring's ISF and its .noise at 16 points of the cycle with the .noise of bias, V-to-I and band mirror referred to vi and the proportional filter's noise at vp. β is taken as 0.25, the low end of its range, because the model bench does not measure it. The pulse, reference buffer and replica paths and the integral pump's own noise are not in the estimate yet. The band is 10 kHz to 25 MHz and the convention single-sideband L(f), σ_t = √(2∫L df)/(2π f_out).

| Corner | Worst estimate (ps rms) |
|---|---|
| tt | 24.5 |
| ss | 38.6 |
| ff | 21.7 |

The V-to-I path's noise dominates (see doc/notes/model-bias-noise.md). Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, working tree on top of 0fe5a1a.

By source at tt, N 16 and the low end of the window, `make jitter MODE=inject CORNER=tt` gives 0.56 ps from the ring, 23.4 ps from bias, V-to-I and band mirror and 2.1 ps from R_P and the proportional pump (23.5 ps in all). doc/phase_noise.png is that run's plot.
