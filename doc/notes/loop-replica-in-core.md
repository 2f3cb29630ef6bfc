# Replica delay read in the whole core

The loop bench read the replica delay (reference source to ref_pfd) in its trim deck, which holds the pulse generator and a ring whose mirror is off, so that the injection switch is a quiet load. Once the replica's outbuf copy took its drive from a copy of a ring stage on the ring's virtual supply (vr), ref_pfd never rose in that deck, because vr sits near ground while the ring is off. The first fallback bench at tt stopped there with no ref_pfd edge (`signoff sim signoff/siclo.toml fallback --corner tt --out build/E/run-fb-tt-1`, working tree on top of 0fe5a1a with pulsegen under change).

The trim deck now gives only the pulse centres and widths. The replica is read in the free-running core run, where the ring runs at the target frequency from the vi of the oscillator deck and the reference runs at a fixed delay. The first 20 ns are skipped, because the follower that copies vr settles in about 10 ns from the operating point. The same run gives the free drift and the divider delay, and the separate search for the first fb edge that it used to need is gone. The free drift is now taken from the fb period alone, after dropping the first period, which the dividers' first count after power-up can shorten.

At tt the core gave a replica of 1760.7 ps with the new pulsegen (`signoff sim signoff/siclo.toml loop --corner tt --out build/E/run-tt-2`).
