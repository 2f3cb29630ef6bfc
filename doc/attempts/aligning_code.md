# aligning_code

The row holds the largest distance of the aligning trim code from 8 to 4 codes, at each ratio and both ends of the control window (pulse bench).

## Current state

The row is met. In the CI run of commit e70fcc2 the aligning code lay 0.78, 1.30 and 2.17 codes from 8 at tt, ss and ff. `signoff sim signoff/siclo.toml pulse --corner tt` at commit 689dbe0 read 0.74 codes and a trim margin of 147.8 ps at tt. The row was missed at ff in the CI run of commit f26f47e, and the miss came from the bench, not the circuit.

## Attempts

| Attempt | Change | Distance from 8 at tt, ss, ff | Run |
|---|---|---|---|
| 1 | replica's buffer copy driven by a ring stage on a follower of vr, aligning delay read with the ring free-running at the window end | 1.58, 1.04 and 6.48 | CI run of commit f26f47e |
| 2 | no circuit change, aligning delay taken with the ring at N times the reference in the band that puts the target nearest each end of the window (design note "Pulse bench: aligning delay taken away from N f_ref"), beta and the neutral point from the slope at the neutral point | 0.69, 1.30 and 2.17 | `signoff sim signoff/siclo.toml pulse --corner CORNER --out build/pulse-CORNER`, commit f1286b5 at tt, the same code on top of 0958ea1 at ss, and commit 0aff12d at ff |
| 3 | the same bench | 0.78, 1.30 and 2.17 | CI run of commit e70fcc2 |

In attempt 1 the 6.48 codes at ff came from ratio 12 in band 0 with the ring at the window's bottom, 443 MHz, a frequency the loop never runs at for 600 MHz (design review C15). Attempt 2 in full:

| Corner | Aligning code, worst | Distance from 8 | Codes over ratios and ends | Trim margin (ps) |
|---|---|---|---|---|
| tt | 7.31 | 0.69 | 7.31 to 8.13 | 147.2 |
| ss | 9.30 | 1.30 | 8.56 to 9.30 | 195.3 |
| ff | 5.83 | 2.17 | 5.83 to 6.61 | 82.3 |

The trim margin read 144.8, 204.1 and 6.8 ps in attempt 1 and 149.0, 195.3 and 82.3 ps in attempt 3 (row trim_cover).
