# jitter_fallback

## First model run
Nothing was changed in the circuits. The inputs and convention are those of the injected estimate (doc/attempts/jitter_injected.md), with the pulse off.

| Corner | Worst estimate (ps rms) |
|---|---|
| tt | 54.1 |
| ss | 75.1 |
| ff | 43.5 |

The V-to-I path's noise dominates (see doc/notes/model-bias-noise.md). Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, working tree on top of 0fe5a1a.
