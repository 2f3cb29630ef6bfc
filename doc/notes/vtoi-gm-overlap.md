# vtoi: band overlap at ss fell with the compensated bias

With the new V-to-I core the ring bench at ss read overlap_min_pct = 3.01 (limit 5). The core raises I_0 by about 35% from -40 to 105 C, while gm is set by the poly degeneration resistor and does not follow. At ss (105 C) gm / I_0 was therefore lower than with the old bias, and each band tuned over a smaller span.

The degeneration resistors are now 7.2 kOhm (l = 15 um) instead of 8.6 kOhm. The ring bench then reads overlap_min_pct 10.93 at tt, 6.12 at ss and 17.90 at ff (`signoff sim signoff/siclo.toml ring --corner tt`, and ss, ff, working tree on top of 5b515b3).

K_V rose with it. In band 3 at tt it is 502 MHz/V at the bottom of the window and 371 MHz/V at the top, against 455 and 332 before. At ff, band 2, K_V on vp is 0.97 f_out per volt at the bottom of the window and 0.51 at the top, so the model's fallback bandwidth at ff must be taken from these figures. gm still does not follow I_v, so K_V on vp is not yet a fixed fraction of f_out across the window.
