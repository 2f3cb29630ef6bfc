# Quad bench: band search on a stepped sweep

The first form of the quad bench chose its band from one transient in which the band code stepped from 0 to 7 every 10 ns, with vi at vmid and the frequency read over the last 7 ns of each step. At tt that sweep read 808 MHz in band 4, while the same band held from its own operating point settled at 873 MHz within 5 ns and stayed there for 60 ns. The ring had not recovered from the code step within 10 ns, so the sweep read low and the vi correction then moved the ring away from 800 MHz (899 MHz in the measured run).

We now hold every band from its own operating point. The search starts in band 4 with vi at vmid, steps one band at a time towards 800 MHz and keeps the nearer of the two bands on either side of it. One more run, with vi 0.1 V nearer 800 MHz, gives the slope, and vi is set on the line through both points. At tt this lands at 799.9 MHz in band 3, and each held run costs 10 ns of transient.

Note that the ring bench reads its band search from the same kind of stepped sweep, so its values at vi = vmid may read low in the same way.
