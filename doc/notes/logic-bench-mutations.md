# Logic bench: cases checked against their mutations

Each case below was run once against a copy of the tree at commit bb3ea82 in which one line of rtl/siclo_ctrl.sv was changed, with `python3 benches/logic.py --only CASES --check` in that copy. The tree's own RTL was never changed. Every mutation made its case fail, and the same cases pass on the unchanged RTL.

| Mutation | RTL change | Case | Result with the mutation |
|---|---|---|---|
| Slow-side threshold off by one | `error_sum <= -LOSS_LIMIT` becomes `error_sum < -LOSS_LIMIT` | ring_1pct_slow | lock held until cycle 1008, limit 956 |
| Band step always down | the second loss steps with `band_step(seq_band, 1'b0)` | second_slow_loss_steps_band_up | band 3 to 2, expected 4 |
| Any second loss steps the band | `if (lol_valid && lol_slow == error_sum[9])` becomes `if (lol_valid)` | fast_then_slow_loss, slow_then_fast_loss | band 3 to 4 and 3 to 2, expected 3 |
| Calibration gives up at 14 | `seq_trim == 4'd15` becomes `seq_trim == 4'd14` | calibration_fails | gave up at code 14, expected 15 |
| Calibration gives up at 1 | `seq_trim == 4'd0` becomes `seq_trim == 4'd1` | calibration_fails_low | gave up at code 1, expected 0 |
| First synchroniser flop on the rising edge | `negedge clk` becomes `posedge clk` for gray_meta | fb_on_reference_edge_n12, _n14, _n16 | seed 2 at every ratio: no injected lock in 1000 cycles at N = 12 and 14, band 2 instead of 3 at cycle 900 at N = 16 |
| ctrl.inject read only in injected mode | the cleared-inject branch also needs `state == INJECTED` | inject_cleared_settle, _calibration, _inject_lock | injection on for 113, 99 and 39 cycles after the write |

The injected-mode case (inject_cleared_injected) passes with the last mutation, as it should, because the earlier RTL already dropped injection there.
