# Injected lock at ss: the error creeps toward the pump's zero

At ss the calibrated code is 10 and beta is 0.14, half its value at tt. The phase error fell from 93 ps to 13 ps in eight cycles and then rose slowly, to 29.9 ps after 64 cycles, while vi fell by 1 mV. The integral pump's own zero sits with fb 46 ps late at ss, so the integral path keeps moving vi until the error reaches it, and with beta this low the pulses hold the ring back only weakly.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first-cut blocks, calibrated code 10 | lock_error_ps 29.9, final error 27.3 ps, residual drift 0.19 ps a cycle, spur −45.9 dBc | `benches/loop.py` at ss, 64 cycles, commit 5aa0c02 |

Both causes sit in the blocks. The PFD and integral pump together have a 43 to 46 ps zero, while the pump alone, driven by ideal up and dn pulses in its design bench, has its zero 33 ps the other way at tt, so the PFD's up and dn paths must be balanced. Beta at ss must come up to at least 0.25 with the switch sized for the pulse that pulsegen now gives.

The sign-off run of commit ad1f4d9 gave no ss figures at all. Its pump-off injected run at code 13 started with fb 73 ps early, and after the first pulse fb was 7.53 ns late, six ring periods, so the settled error read 7.6 ns and the calibration walk ran down to code 0. This is the divider slip described in the notes (a pulse far from its crossing), met here at ss, and it depends on where the first pulse lands.
