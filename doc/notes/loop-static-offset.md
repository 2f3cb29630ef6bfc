# The injected loop settles at the pump's zero, not at zero

At tt (commit 5aa0c02) the injected loop settled within eight cycles to a steady phase error of 23 ps, fb late, with a residual drift of 0.01 ps a cycle. The integral path rests where its net charge is zero, and with the real PFD that is with fb 43 ps late at tt and 46 ps at ss. The pulses and the proportional path hold the tt loop short of that point, at 23 ps, which meets the 25 ps limit with little margin. At ss, where beta is lower, the loop creeps on toward 46 ps.

The loop bench first counted a run as settled only once the error stayed within 10 ps of zero, so the settled tt run was reported unsettled. It now measures settling against the mean of the last 16 cycles and also requires the residual drift to stay under 0.1 ps a cycle, so a loop that settles away from zero passes that test while one that creeps, as at ss, is still reported.

The fix is in the blocks. The PFD's up and dn paths must be balanced so that the pump's zero moves to within a few ps of zero, and the calibration then aligns the pulse with that point.
