# vtoi: K_V on vp did not follow the ring current

The V-to-I set the gm of both inputs with a poly degeneration resistor, so gm stayed fixed while I_v moved by about ±40% across the window. K_V on vp, as a fraction of f_out, was therefore highest at the bottom of the window. Earlier ring bench runs read 0.687 and 0.420 f_out per volt at the low and high ends at tt, and 0.966 and 0.507 at ff, and the model bench read a worst fallback bandwidth of 3.32 MHz at tt on commit 0c3a26d, against 3.0 MHz.

The vp input is now an undegenerated lvt pair in weak inversion. Its tail is a copy of I_v, taken by a small PMOS on vbp (0.097 of the vbp diode) and a 1:1 NMOS mirror. In weak inversion the pair's gm is proportional to its tail current, so the relative change of I_v per volt of vp no longer depends on where vi sits. Half of the copy flows back into vbp, a positive loop of gain about 0.05, which is harmless. A fixed sink on the filtered tail gate, cascoded by a device on vmid, replaces the share of I_0 that the old vp pair carried, so the band plan and the vi gain stay as they were.

The copy is not filtered. A filtered copy would carry the error of vi's settling after band search into fallback lock and calibration (up to 29% of I_v at ff), which is what the gain change removes. The copy's own noise is therefore in the jitter estimate, and its NMOS mirror is 20/4 µm for low flicker noise. Its pole at ptail stays near 40 MHz.

We met two problems on the way:

- With 2 µm long input devices the vp node carried about 1 pF more gate capacitance, and the phase margin at ff fell to 56.7 degrees. The inputs are at L = 0.5 µm.
- With 4 µm long devices in the tail copy, the tail took several nanoseconds to follow a step of vi, which the model bench of the time read as a gain. The model bench now reads each gain from its own operating point, so a slower copy no longer shows there.

Gain in weak inversion goes as 1/T, so K_V on vp is about 1.7 times higher at ff (−40 °C) than at ss (105 °C). The pumps' half share from the V-to-I core offsets part of this.

## Results

| Corner | Model bandwidth, range (MHz) | Phase margin, worst (deg) | K_V on vp at N 16, low and high end (MHz/V) |
|---|---|---|---|
| tt | 1.779 to 1.999 | 58.26 | 269 / 311 (band 3) |
| ss | 1.442 to 1.543 | 56.53 | 207 / 226 (band 4) |
| ff | 2.186 to 2.609 | 58.57 | 346 / 412 (band 2) |

Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, commit 3d8bc27, and the same figures again at commit 93ae533, which only removed the bias filter's MIM capacitor. The version at the old current (commit 3315908) read 1.876 to 2.088, 1.478 to 1.573 and 2.370 to 2.798 MHz, with phase margins of 60.46, 58.23 and 61.30 degrees. The larger vp pair of commit 3d8bc27 costs 1.7 to 2.7 degrees.

## Status

The weak-inversion vp pair on an unfiltered copy of I_v and the fixed sink are in circuits/vtoi.spice from commit 3315908, at twice the current from commit 3d8bc27. The copy's noise is not under a tenth of the ring's own (note "vtoi: the vp tail copy is as noisy as the ring").
