# quadrature_mismatch

The row holds the quad bench's quadrature spacing error of clk0 to clk90 to 4 degrees in every one of 25 fixed-seed mismatch samples at tt.

## Current state

The row is missed. In the CI run of commit fddc7d2 the quad bench read 3.49 to 29.95 degrees over the 25 samples, 22 of them above 4; outbuf is unchanged. `signoff sim signoff/siclo.toml quad --corner tt` at commit 689dbe0 read 1.87 to 28.77 degrees over the 25 samples, 22 of them above 4, as the CI runs of df69f67 and e70fcc2 did. The ring's own stage 0 to stage 2 spacing stays within 0.52 degrees in the same samples, so outbuf adds the error. The tailed low-threshold PMOS pair that the design review asks for (C6) is a circuit repair and is not in the tree.

## First mismatch run

Nothing was changed in the circuits. The quad bench ran the 25 fixed-seed samples at tt with the ring held in the band nearest 800 MHz and vi set for 800 MHz in each sample. The bench prints the same spacing measured at the ring's nodes (stage 0 and stage 2, where each pair of nodes is equal) beside the one at clk0 and clk90.

| Where | Nominal tt | Mismatch, 25 samples |
|---|---|---|
| clk0 to clk90 (quad_error_deg) | 0.41 deg | 2.13 to 28.46 deg, 21 samples above 4 deg |
| stage 0 to stage 2 (ring_error_deg) | 0.02 deg | 0.06 to 0.54 deg |

The ring keeps its quadrature under mismatch, so the error is added by the output buffers. The rising and falling spacings move in opposite directions (118.5 and 72.2 deg in sample 3), which shows that mostly the buffers' duty cycle is disturbed and only a little of their mean delay. The input pair and mirror of outbuf (0.84 and 1.26 um wide, 0.15 um long) are the likely source, but which device dominates has not been simulated yet.

The same 25 seeds drawn with the ss and ff models give 1.85 to 17.07 deg (ss) and 3.49 to 44.87 deg (ff) at the clocks, against at most 0.43 and 0.65 deg at the ring's nodes. The row itself is judged at tt only. Halving the time step moved the worst tt sample from 28.46 to 28.64 deg.

Runs: `signoff sim signoff/siclo.toml quad --corner CORNER -j 1` for tt, ss and ff, working tree on top of f26f47e with the V-to-I as it stood at 21:25 UTC.

## CI runs

| Run | quad_error_deg over 25 samples at tt | Above 4 deg |
|---|---|---|
| CI run of commit df69f67 | 1.87 to 28.77 | 22 |
| CI run of commit e70fcc2 | up to 28.77 | 22 |
| `signoff sim signoff/siclo.toml quad --corner tt`, commit 689dbe0 | 1.87 to 28.77, worst in sample 7 | 22 |

Without mismatch the row quadrature read 0.407, 0.527 and 0.217 degrees at tt, ss and ff in the CI run of e70fcc2, met. No change has been aimed at the mismatch row since the first run.
