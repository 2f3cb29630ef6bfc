# Pulse bench: aligning delay taken away from N f_ref

The pulse bench took the aligning delay in the band nearest each ratio's output at vmid, with vi at each edge of the control window. That ran the ring at frequencies the loop never holds for that ratio: at ff, ratio 12, band 0 with vi at the window's bottom ran at 443 MHz, where the replica and divider delays are far from their values at 600 MHz, and the aligning code came out 6.48 from 8. In lock the ring runs at N times the reference, and a window end is the band that puts the target there.

The bench now reads every band at vmid and one band (band 4) at both edges of the window, and takes the band's tuning curve, as a fraction of its frequency at vmid, to hold for every band. For each ratio and each end it picks the band whose vi for N x 50 MHz lies nearest that end while still inside the window, which is the fastest band holding the target for the low end and the slowest for the high end, and runs the ring there at that vi. Only when no band holds the target inside the window is a band beyond it taken. The 800 MHz sweep runs in the band that band search keeps, at the vi for 800 MHz.

At tt the six points ran within 1 % of their target (602.4 to 807.6 MHz), and the codes came out 7.31 to 8.13. Ratio 12 has one band that holds 600 MHz inside the window (band 1 at vi -0.027 V; band 0 would need +0.4 V), so its two ends are the same point. Run: `signoff sim signoff/siclo.toml pulse --corner tt --out build/pulse-tt`, commit f1286b5.
