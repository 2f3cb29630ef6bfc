# Logic bench: cases checked against their mutations

## Commit bb3ea82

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

## Commit cc1def2

The cases added with the count rules, the reset synchroniser and the cleared-inject wait were checked the same way. Each mutation was made with sed in a fresh clone of the branch at cc1def2 and run with `python3 benches/logic.py --only CASES --check` there. The two count-rule mutations ran the whole bench instead. Every mutation made its case fail, and the same cases pass on the unchanged RTL (`signoff sim signoff/siclo.toml logic --corner tt` at cc1def2).

| Mutation | RTL change | Case | Result with the mutation |
|---|---|---|---|
| Fallback lock needs two exact windows | `pair_close && previous_valid` becomes `count_exact && previous_valid && previous_error == 10'sd0` | fb_on_sampling_edge_n12, _n14, _n16 | seeds 7, 10 and 11 at every ratio. Fallback lock after 288 to 532 cycles (limit 200), seed 7 on the wrong band at cycle 870 to 934, seed 11 without injected lock at N = 12 and 14 |
| Injected lock needs exactly 64 | `inject_close` becomes `inject_error == 10'sd0` | fb_on_sampling_edge_n12, _n14, _n16 | 5 or 6 of the 12 seeds at each ratio need 96 to 160 cycles of counting instead of 64 |
| Partial window left out of the lock sum | the line that adds partial_error on entry to injected lock is removed | edge_across_window_restart | lock lost at cycle 498 |
| Cleared ctrl.inject ignored in CAL_WAIT | `state == CAL_WAIT` is removed from the cleared-inject branch | inject_cleared_calibration_wait | injection on for 5 cycles from cycle 358, write at cycle 356 |
| No reset synchroniser | `assign rst_sync_n = rst_n` | reset_release | the ratio write lands at the first edge after the release instead of the third |
| Reset asserted on the clock | the synchroniser flops lose their asynchronous reset (`always_ff @(posedge clk)`) | reset_release | ratio still at the written code 1 ns after rst_n falls |

With the fallback-lock mutation the whole bench also failed the cleared-inject cases and edge_across_window_restart, because fallback lock came 64 cycles later and their events no longer landed in the states they are placed for. Their judges reported this, which is not a catch. With the injected-lock mutation only the three sampling-edge cases failed, besides the listed miss frequency_step.

The mutation that moves the first synchroniser flop to the rising edge no longer fails fb_on_reference_edge_n12, _n14 and _n16 at cc1def2, nor any sampling-edge or ring-offset case, because every count rule now takes one count of slack (design note on the synchroniser edge).
