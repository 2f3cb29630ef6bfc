# Count rules and the sampled count

Before lock fb's edge can sit anywhere in the reference cycle, on the falling edge where the first synchroniser flop samples the Gray count too. A sample taken there reads the old count or the new one, so each 32-cycle window reads 31, 32 or 33. Fallback lock asked for two exact windows in a row and injected lock for an exact 64-cycle count. With fb on the sampling edge every cycle, fallback lock waited for three samples that happened to resolve the same way, and the 400-cycle time-out stepped the band toward whichever side the last wrong window showed.

The error of a window is the error of the sample that ends it less that of the sample that starts it, so the errors of successive windows telescope and any run of windows read together is off by one at most. We now accept these counts:

- Fallback lock takes two successive windows whose counts together are within one of 64.
- Injected lock takes a 64-cycle count within one of 64.
- The time-out steps the band by the sign of the last pair that missed, not of a single window.

The loss-of-lock sum already ran over successive windows and needed no change.

## Results

Cold starts with fb on the sampling edge, 12 seeds at each ratio (`python3 benches/logic.py --fb-edge sampling --seeds 12`):

| RTL | N = 12 | N = 14 | N = 16 |
|---|---|---|---|
| commit 689dbe0 | seeds 2 and 9 never reach injected lock, seed 7 on band 2 at cycle 964, seed 12 at cycle 784 | as N = 12, seed 7 on band 3 | seed 2 on band 2 at cycle 900, seed 7 on band 4 at cycle 964, seed 12 at cycle 784 |
| commit cc1def2 | every seed on band 1 at cycle 466 or 498 | every seed on band 2 at cycle 466 or 498 | every seed on band 3 at cycle 466 or 498 |

The bench's cases fb_on_sampling_edge_n12, _n14 and _n16 run these 36 cold starts in every bench run. Each cold start must also reach fallback lock within 200 cycles of the end of band search and pass the injected-lock count in its first 64 cycles, which are the step times of the sequence.

Fallback lock now comes at the first pair of windows when the band is close, so the cold start at N = 16, seed 1 with fb clear of both edges locks in fallback at cycle 226 instead of 320 and reaches injected mode at cycle 466 instead of 560. The cleared-inject cases, whose writes are placed on that run, moved with it.
