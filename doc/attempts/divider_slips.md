# divider_slips

The row holds divider_slips of the pulse bench at 0 at tt, ss and ff. It counts the fb periods that do not hold N ring periods while the pulse is swept over one ring period in 17 positions.

## Current state

The row was met in the CI run of commit f26f47e (0 at every corner) and missed at tt in the CI run of commit e70fcc2, the one failure that ended that run in SIGNOFF FAIL. The count was mended in commit 2731004 and read 0 at every corner from the saved sweeps of that CI run. The bench with the mended count read 0 at tt (`signoff sim signoff/siclo.toml pulse --corner tt`, commit 689dbe0), and no CI run of it exists yet.

## The miscount at tt

The CI run of commit e70fcc2 read divider_slips 2 at tt, with the fb periods of the sweep holding 12, 12, 12, 12, 11, 13 and 12 ring periods. The two miscounted periods add up to 24, and every fb period in the record is 14.88 to 14.97 ns long, twelve ring periods of 1.243 ns, so the dividers did not slip.

The bench counted clk0 edges between fb edges, and in that sweep every fb edge came within 1 to 3 ps of a clk0 edge. A pulse that moved clk0 by a few ps moved one clk0 edge across an fb edge, and the count gave one period too few and the next one too many. The sweep spaced at the ring's own period, new in the same change, put fb there.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | clk0 edges counted between fb edges, sweep spaced at the ring's own period | 2 at tt | CI run of commit e70fcc2 |
| 2 | boundaries half a ring period before the ring edge that each fb edge belongs to, as in the loop bench's transistor run, one count shared by both benches (siclo/pulse.py) | 0 at tt, ss and ff | the count of commit 2731004 read from the saved sweeps of the CI run of e70fcc2, with the bench's own edge selection |

A real slip still shows under the new count, because a divider that gains or loses a count keeps it (design note on the divider count read across an fb edge).
