# Lock sum and the restarted count window

The first siclo_ctrl restarted its 32-cycle count window on entry to injected lock and dropped the partial window from the loss-of-lock sum. In the first closed-loop run at the tt defaults, the loop lost lock 32 cycles after every calibration and then stepped its band on the second loss. A loop in lock sits on the count boundary, so one window can read 33 and the next 31. When the 31 fell in the dropped partial window, the sum kept the +1, and the next +1 made two counts.

The partial window's error (its count less the cycles it covered) now goes into the sum when the window restarts, so the sum stays the total phase slip since lock. Band-search trials and fallback lock still restart the window without this, because no lock sum runs there. With the fix the cold starts at every ratio run 1000 cycles with no loss of lock (`signoff sim signoff/siclo.toml logic --corner tt`, working tree on top of 0fe5a1a).

Later the plant's loop no longer sat on the count boundary when injected lock began, and removing the term passed all 31 cases. The case edge_across_window_restart now shows the logic one extra fb edge in a cycle of the last whole fallback window before the restart and one edge fewer in a cycle of the partial window, and then the same pair across two windows of injected mode. This is how a loop on the count boundary looks, and the total slip stays at zero, so lock must hold. Without the term the sum keeps the first count and the second makes two, and the case fails with lock lost at cycle 498 (design note on the bench's mutations). The judge checks from the run's own lock, restart and injected cycles that each moved edge falls in the window it is meant for.
