# Model: K_V at the low end of the window

The model bench measures K_V on vi and on vp between vmid − 0.25 V and vmid − 0.20 V and between vmid + 0.20 V and vmid + 0.25 V, in the band nearest each ratio's target. The gain on vp should stay a fixed fraction of f_out across the window, because the proportional input's gm follows I_v. The measurement shows that it does not yet.

| Corner, N 16 | Band | K_V on vi, low / high end (MHz/V) | K_V on vp, low / high end (MHz/V) | Bandwidth, low / high end (MHz) |
|---|---|---|---|---|
| tt | 3 | 498 / 344 | 480 / 356 | 2.84 / 2.00 |
| ss | 4 | 830 / 281 | 784 / 273 | 5.20 / 1.46 |
| ff | 2 | 591 / 416 | 588 / 440 | 3.79 / 2.64 |

At ss the ring in band 4 runs near the bottom of its current range at vmid − 0.25 V, so both gains almost triple from one end of the window to the other, and the fallback bandwidth reaches 5.2 MHz against 3.0 MHz. At ff every ratio's low end sits between 3.8 and 3.9 MHz. The fix belongs in the V-to-I, whose proportional gm must follow I_v as the plan intends, and in a window that keeps the ring out of its steep region at ss. It has not been made.

Runs: `signoff sim signoff/siclo.toml model --corner CORNER` for tt, ss and ff on the working tree on top of 0fe5a1a.
