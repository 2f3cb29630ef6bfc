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


## Recorded runs from the ss presets

Both records start from the presets of attempt 4 (band 4, calibrated code 7, vi preset 1.1082 V, replica delay 2256.6 ps) with fb 150 ps late at the first comparison. They were run by a script outside the repository that calls the bench's own functions with the sign-off tool's ss header, netlist and ngspice start-up file, on the working tree of commit a3b708b, whose circuits and benches are those of attempt 4. Cycle 0 is the first comparison.

### Settling run beside the whole core

The whole core ran on transistors for 64 reference cycles from the same codes and vi (`session.closed_loop` and `session.loop_figures`, 65 comparisons). It cost 72.4 CPU minutes on a loaded machine.

| Cycle | Settling run, code 7 (ps) | Whole core, code 7 (ps) | Difference (ps) | Settling run, code 8 (ps) |
|---|---|---|---|---|
| 0 | 56.3 | 76.3 | 20.1 | 58.0 |
| 4 | 35.3 | 50.9 | 15.6 | 28.1 |
| 8 | −8.3 | −7.6 | 0.6 | −9.6 |
| 12 | −16.7 | −21.5 | −4.8 | −16.0 |
| 16 | −16.5 | −22.4 | −6.0 | −15.4 |
| 20 | −14.7 | −20.5 | −5.8 | −13.5 |
| 24 | −12.7 | −18.2 | −5.5 | −11.6 |
| 28 | −10.8 | −16.0 | −5.2 | −10.0 |
| 32 | −9.3 | −14.0 | −4.7 | −8.7 |
| 36 | −8.1 | −12.2 | −4.1 | −7.8 |
| 40 | −7.2 | −10.7 | −3.5 | −7.0 |
| 44 | −6.4 | −9.4 | −3.0 | −6.2 |
| 48 | −5.8 | −8.3 | −2.6 | −5.6 |
| 52 | −5.2 | −7.4 | −2.2 | −5.0 |
| 56 | −4.7 | −6.7 | −2.0 | −4.5 |
| 59 | −4.4 | −6.2 | −1.8 | −4.2 |
| 63 | | −5.6 | | |

| Run | lock_error_ps | Residual drift (ps a cycle) | Settle cycle | Final error (ps) | Settled |
|---|---|---|---|---|---|
| settling run, code 7, 60 cycles (attempt 4) | 7.17 | 0.135 | 30 | −5.31 | no |
| whole core, code 7, 65 comparisons | 9.14 | 0.171 | 38 | −6.67 | no |
| whole core, code 7, its first 60 comparisons | 10.68 | 0.216 | 35 | −7.64 | no |

The whole core also read spur −42.84 dBc and 6.176 mW over its last 16 cycles.

Both runs follow the same course. The first pulses remove the start error within eight cycles, the error undershoots to its lowest value at cycle 13 to 15, and the slow mode then brings it back toward the pump's zero. The whole core undershoots about 6 ps further, and the gap closes from 6.0 ps at cycle 16 to 1.8 ps at cycle 59, so both records approach the same final error. The fitted blocks therefore settle where the transistors do to within about 2 ps at cycle 59, with an undershoot about 6 ps smaller. Over the same 60 cycles the settling run reads lock_error_ps 3.5 ps lower than the whole core, so a settling-run figure at ss carries that much optimism until the tail has run out. The two runs read their first errors 20 ps apart, although the same held-off search places both 150 ps late, and that difference was not looked into.

### Settling run with the trim one code late (design review DR3)

The settling run was repeated at code 8, one code above the calibrated code 7. The pulse centre moves 35.0 ps later, so the settled error of the pump-off run moves from −26.0 ps to 9.0 ps, and the vi preset was recomputed for code 8 with `presets.equilibrium_vi`, as the bench does for its trim offset, which gave 1.1091 V. The fitted deck is the one that attempt 4's fit met in its fourth round, because the fit runs at code 9 whatever the loop's code, and the same presets reproduced its free run and first round exactly. The run went on as the bench does, 15 cycles at a time up to 90, and cost 59.6 CPU minutes, 39.6 of them for the first 60 cycles.

| Cycles | lock_error_ps | Residual drift (ps a cycle) | Settle cycle | Final error (ps) | Settled |
|---|---|---|---|---|---|
| 60 | 6.95 | 0.133 | 28 | −5.13 | no |
| 74 (one continuation) | 10.37 | −0.454 | 63 | 0.89 | no |
| 88 (two continuations) | 11.61 | −0.521 | 77 | 1.90 | no |
| 90 (three continuations) | 12.12 | −0.341 | none | 3.72 | no |

Over 60 cycles the code 8 run differs from the code 7 run by at most 8.1 ps while the start error is removed and by at most 1.3 ps from cycle 8 on, and it ends at −4.2 ps against −4.4 ps. The integral path pulls the error to the pump's zero whichever code is set, and one code moves the figures by less than the slow tail does. No transistor run was made at code 8, so this record has no spur figure.

Each continuation restarts from the last vi and vp, placed at the last error, and its first comparison jumped by 14 to 15 ps (−4.2 ps to 10.4 ps at cycle 60, −2.6 ps to 11.6 ps at cycle 74, −2.0 ps to 12.1 ps at cycle 88). The restart loses the pumps' internal state and the ring's amplitude, and each step then decays over about eight cycles to an error 0.6 to 1.6 ps above the one before the join. The figures after 60 cycles are therefore those of the joins, not of the loop, and the bench's continued settling run can't show settling at ss until a continuation starts from the state it left.
