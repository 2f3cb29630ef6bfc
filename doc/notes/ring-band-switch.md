# ring: band switches in series with the mirror units

The first band mirror switched each unit with a PMOS in series with its drain. In the ring bench at tt, band 7 at the top of the window lost 0.23 V across the 4-unit switch (40 um, L = 0.15 um). Its source sits at vr, so it sees only about 1.3 V of gate drive and a raised threshold, and the unit behind it was pushed towards triode.

The units are now switched at their gates. A transmission gate connects a unit's gate to vbp and a PMOS holds it at vdd when the band bit is low. With minimum-size pass devices the 8-unit gate followed vbp with a time constant of about 6 ns, and K_V in bands 4 to 7 came out wrong in the ring bench (the high end read larger than the low end). The pass devices are now 8 um lvt devices, which put that pole above 200 MHz.
