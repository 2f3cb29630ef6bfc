# aligning_code

## 2026-12-23: aligning delay at N f_ref
No circuit was changed. The pulse bench now takes the aligning delay with the ring at N times the reference, in the band that puts the target nearest each end of the control window (note "Pulse bench: aligning delay taken away from N f_ref"), and beta and the neutral point come from the slope at the neutral point.

| Corner | Aligning code, worst | Distance from 8 | Codes over ratios and ends | Trim margin (ps) |
|---|---|---|---|---|
| tt | 7.31 | 0.69 | 7.31 to 8.13 | 147.2 |
| ss | 9.30 | 1.30 | 8.56 to 9.30 | 195.3 |
| ff | 5.83 | 2.17 | 5.83 to 6.61 | 82.3 |

The 6.48 codes at ff came from the ring at 443 MHz for a 600 MHz output; with the ring at N f_ref the row is met at every corner. Runs: `signoff sim signoff/siclo.toml pulse --corner CORNER --out build/pulse-CORNER`, commit f1286b5 at tt, the same code on top of 0958ea1 at ss, and commit 0aff12d at ff.
