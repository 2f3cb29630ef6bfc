# ring: frequency grows more slowly than the ring current

With a fixed current into vr, the ring frequency follows roughly I^0.6, not I. vr rises with the current and the crossover current of the stages grows with vr. In the ring deck at tt the frequency rose by 44% for 84% more current. With the planned band mirror (6 units plus 1, 2 and 4) and gm/I_0 = 0.5 per volt, the bands covered only about 1.7 to 1 in frequency, and 600 to 800 MHz could not be covered at both ss and ff.

We widened both the steps and the window. The mirror now has a base of 5 units plus 2, 4 and 8 units (5 to 19, 3.8 to 1), and the vtoi degeneration was cut to 8.6 kOhm for gm/I_0 = 0.87 per volt. The ring bench then gives 334 to 923 MHz at ss and 545 to 1483 MHz at ff, with at least 6% overlap.

K_V is still not flat across the window. I_v = I_0 + gm (vi - vmid) loses relative gain towards the top of the window, and the ring compresses it further. In band 0 at tt, K_V is about 0.73 f_out per volt at the bottom and 0.40 f_out per volt at the top. The loop model must take K_V from the ring bench at both ends, not 0.5 f_out per volt.
