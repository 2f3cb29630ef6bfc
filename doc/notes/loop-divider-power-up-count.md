# The dividers' first count after power-up can be short

At ss the loop bench's injected loop run stopped at its second reference cycle with the nearest fb edge 11.1 ns away (`signoff sim signoff/siclo.toml loop --corner ss`, commit 750b2ea). Its presets had run: band 6, trim code 11, vi preset 1.0605 V.

The cause was in the bench, not in the injection. The held-off run that finds the first fb edge, with no reference and so no pulse, already gave fb edges at 8.95 and 16.54 ns, 7.6 ns apart, which is about six ring periods instead of sixteen. divn has no reset and enters its counting cycle within a few clocks of power-up, so the count that follows the first fb edge can be short. The bench placed the reference against that first edge. The next fb edge then came 12 ns before the reference edge, the PFD and pumps pulled the ring down to about 720 MHz, and the loop was still reacquiring, fb 0.78 ns late, when the run ended. At tt the same search gave its first edge at 21.2 ns, about seventeen ring periods after the start, and a full count followed.

First fix, withdrawn: place the reference against the second fb edge. With the reference held off, the PFD sees the first fb edge alone and holds dn for 20 ns, so in the loop run, where the pumps are on, vi fell by 45 mV and vp by 0.33 V before the first comparison. The tt loop then started from the wrong vi and read 959.7 ps (`signoff sim signoff/siclo.toml loop --corner tt`, the bench of commit 750b2ea with this change).

Fix: the reference is again placed against the first fb edge, so no fb edge comes before it. The held-off run lasts until 2.5 ns after the second fb edge, at most 50 ns, and counts clk0's rising edges between the two; the pumps' pull on the ring changes their times, not their number. divn counts div2's periods, so a wrong count is off by two ring periods or more, and the check asks for sixteen within one. When the count is wrong the session starts again from the ring's next starting phase, as it does when the first edge comes too early. Which state the dividers power up in follows from the operating point: at ss a trial start run with vi at 1.0606 V instead of 1.060575 V, from the same starting phase, gave a full count. The bench can't predict it, so it checks every session.

With the check the ss loop locks: lock_error_ps 1.94, spur −39.63 dBc (`signoff sim signoff/siclo.toml loop --corner ss`, commit ad28c98), and tt reads 6.09 ps as before the change.
