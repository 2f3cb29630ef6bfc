# Lock sum and the restarted count window

The first siclo_ctrl restarted its 32-cycle count window on entry to injected lock and dropped the partial window from the loss-of-lock sum. In the first closed-loop run at the tt defaults, the loop lost lock 32 cycles after every calibration and then stepped its band on the second loss. A loop in lock sits on the count boundary, so one window can read 33 and the next 31. When the 31 fell in the dropped partial window, the sum kept the +1, and the next +1 made two counts.

The partial window's error (its count less the cycles it covered) now goes into the sum when the window restarts, so the sum stays the total phase slip since lock. Band-search trials and fallback lock still restart the window without this, because no lock sum runs there. With the fix the cold starts at every ratio run 1000 cycles with no loss of lock (`signoff sim signoff/siclo.toml logic --corner tt`, working tree on top of 0fe5a1a).
