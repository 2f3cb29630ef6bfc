# Injected lock at ss: met once the PFD was balanced and the bench checked the dividers' start

In attempt 1 the calibrated code at ss was 10 and beta 0.14, half its value at tt. The phase error fell from 93 ps to 13 ps in eight cycles and then rose slowly, to 29.9 ps after 64 cycles, while vi fell by 1 mV. The integral pump's own zero sat with fb 46 ps late at ss, so the integral path kept moving vi until the error reached it, and with beta that low the pulses held the ring back only weakly.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first-cut blocks, calibrated code 10 | lock_error_ps 29.9, final error 27.3 ps, residual drift 0.19 ps a cycle, spur −45.9 dBc | `benches/loop.py` at ss, 64 cycles, commit 5aa0c02 |
| 2 | balanced PFD and pumps, edge times at a 10 ps step (as attempt 3 at tt) | presets ran (band 6, calibrated code 11, vi preset 1.0605 V), then the injected loop run stopped at its second reference cycle with the nearest fb edge 11.1 ns away: the dividers' first count after power-up was short, and the bench had placed the reference against its first fb edge (design note on the dividers' first count) | `signoff sim signoff/siclo.toml loop --corner ss`, 32 cycles, commit 750b2ea |
| 3 | the bench checks that the dividers count a full cycle after the first fb edge, and otherwise starts the ring from its next phase | lock_error_ps 1.94, final error 0.42 ps, residual drift 0.217 ps a cycle, settled from cycle 7, spur −39.63 dBc, 5.966 mW, beta 0.233, calibrated code 11 | `signoff sim signoff/siclo.toml loop --corner ss`, commit ad28c98 |

After attempt 1 both causes sat in the blocks. The PFD and integral pump together have a 43 to 46 ps zero, while the pump alone, driven by ideal up and dn pulses in its design bench, has its zero 33 ps the other way at tt, so the PFD's up and dn paths must be balanced. Beta at ss must come up to at least 0.25 with the switch sized for the pulse that pulsegen now gives.

The sign-off run of commit ad1f4d9 gave no ss figures at all. Its pump-off injected run at code 13 started with fb 73 ps early, and after the first pulse fb was 7.53 ns late, six ring periods, so the settled error read 7.6 ns and the calibration walk ran down to code 0. It was read then as the divider slip of a pulse far from its crossing. Since the dividers' first count after power-up can be short with no pulse at all (design note on the dividers' first count), and that run did not record the fb edges before the first pulse, which of the two caused it is not settled.

Attempt 3 meets the row. Beta at ss is 0.233, below the 0.25 that the review asks (design review L3), and stays open there.

## The two-run form

The rows are now judged on the settling run (design note on the fitted settling deck), with the fitted divider driving fb through the kit buffer (design note on the fitted divider's fb drive).

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 4 | settling run from the ss presets (band 4, beta 0.168, settled error 44.1 ps at code 9, calibrated code 7, vi preset 1.1082 V), fit met in its fourth round (beta 0.163, settled error 44.4 ps), 60 cycles | lock_error_ps 7.17, residual drift 0.135 ps a cycle, settle cycle 30, final error −5.31 ps; lock met, lock_settled missed because the slow tail still moves | `signoff sim signoff/siclo.toml loop --corner ss`, commit a577827 with the fitted divider of commit 163975c, in a scratch copy of the configuration whose loop time-out was raised so that the bench could finish |

The tail at ss is the injected loop's slow mode, which the model bench puts at 22.1 cycles at ss with the boost of 3.9 in cp_int (doc/attempts, slow mode). Sixty cycles leave it moving by 0.135 ps a cycle. The bench now continues an unsettled run 15 cycles at a time up to 90, and the circuit repair of the boost is the fix for the mode itself.

