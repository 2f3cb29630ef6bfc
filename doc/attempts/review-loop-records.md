# Recorded loop runs asked for by the design review

The design review asks for three recorded runs of the loop: a tt run started 10 mV off its vi preset, which must settle or report itself unsettled (DR7), an ss run with the trim one code off (DR3), and, for the two-run form, a whole-core run beside the settling run at ss. Each has been made on the two-run form, and none ran long enough to settle, so the pending row review-loop-records stays open. The first two were also made on the earlier 32-cycle whole-core form.

## Current state

| Record | Run | lock_error_ps | Residual drift (ps a cycle) | Final error (ps) | Settled |
|---|---|---|---|---|---|
| DR7, tt, vi preset plus 10 mV | settling run, 60 cycles | 24.74 | 0.669 | −10.7 | no |
| DR3, ss, code 8 against the calibrated 7 | settling run, 60 cycles | 6.95 | 0.133 | −5.13 | no |
| whole core beside the ss settling run | 65 comparisons at code 7 | 9.14 | 0.171 | −6.67 | no |

## The 32-cycle form

Both runs used the working tree on top of 0fe5a1a at about 20:20 UTC, with bias, vtoi, cp_int and pulsegen under change, and the offsets then came from the environment (`LOOP_VI_OFFSET`, `LOOP_TRIM_OFFSET`). The bench now takes them from its command line (`--vi-offset`, `--trim-offset`).

| Run | Start | lock_error_ps | spur_dbc | power_mw | Residual drift (ps a cycle) | step_error_pct | CPU minutes |
|---|---|---|---|---|---|---|---|
| `LOOP_VI_OFFSET=0.01 signoff sim signoff/siclo.toml loop --corner tt --out build/E/run-tt-vi10` | vi preset 1.1036 V plus 10 mV, code 6 | 180.41 | −36.57 | 5.989 | 3.913 | 443.5 | 32.77 |
| `LOOP_TRIM_OFFSET=1 signoff sim signoff/siclo.toml loop --corner ss --out build/E/run-ss-trim1` | code 8 against the calibrated 7, β 0.161 | 16.80 | −59.52 | 6.181 | 0.315 | 7.0 | 31.07 |

With vi 10 mV high the ring ran about 3.8 MHz fast. The pulses pulled fb from 129 ps late to 253 ps early within eight cycles, and the boosted integral path then brought it back slowly, a mean of 52.5 ps early over the last 16 of its 33 cycles and still moving 3.9 ps a cycle. The bench reported the run as unsettled, as it must. The step error was scaled by the error at the second comparison, only 17 ps here, so 443.5 % says little. With the trim one code late at ss the loop met lock and the spur limit, and it did not settle by the bench's rule either.

## Settling run started 10 mV off its vi preset at tt (DR7)

The script of the tt settling run's attempt 5 (doc/attempts/lock_typical.md) started the settling run with vi 10 mV above its preset, from the fitted parameters of that attempt (the fit met them in its first round). The ring then runs about 4.3 MHz fast, and the pulses hold fb early while the integral path brings vi back. The error reached −234 ps at cycle 8 and returned through −67.8 ps at cycle 21 and −24.7 ps at cycle 40 to −10.7 ps at cycle 60, still moving by 0.67 ps a cycle. The run is unsettled after 60 cycles, so a 10 mV error in the vi preset costs more than 60 cycles at tt, at the rate of the slow mode (18.3 cycles in the model bench, CI run of e70fcc2).

## Runs from the ss presets

Both records below start from the presets of the ss settling run of commit a577827 (band 4, calibrated code 7, vi preset 1.1082 V, replica delay 2256.6 ps) with fb 150 ps late at the first comparison. They were run by a script outside the repository that calls the bench's own functions with the sign-off tool's ss header, netlist and ngspice start-up file, on the working tree of commit a3b708b, whose circuits and benches are those of that run. Cycle 0 is the first comparison.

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
| settling run, code 7, 60 cycles (the loop bench's run of a577827) | 7.17 | 0.135 | 30 | −5.31 | no |
| whole core, code 7, 65 comparisons | 9.14 | 0.171 | 38 | −6.67 | no |
| whole core, code 7, its first 60 comparisons | 10.68 | 0.216 | 35 | −7.64 | no |

The whole core also read spur −42.84 dBc and 6.176 mW over its last 16 cycles.

Both runs follow the same course. The first pulses remove the start error within eight cycles, the error undershoots to its lowest value at cycle 13 to 15, and the slow mode then brings it back toward the pump's zero. The whole core undershoots about 6 ps further, and the gap closes from 6.0 ps at cycle 16 to 1.8 ps at cycle 59, so both records approach the same final error. Over the same 60 cycles the settling run reads lock_error_ps 3.5 ps lower than the whole core, so a settling-run figure at ss carries that much optimism until the tail has run out. The two runs read their first errors 20 ps apart, although the same held-off search places both 150 ps late, and that difference was not looked into.

### Settling run with the trim one code late (DR3)

The settling run was repeated at code 8, one code above the calibrated code 7. The pulse centre moves 35.0 ps later, so the settled error of the pump-off run moves from −26.0 ps to 9.0 ps, and the vi preset was recomputed for code 8 with `presets.equilibrium_vi`, as the bench does for its trim offset, which gave 1.1091 V. The fitted deck is the one that the a577827 fit met in its fourth round, because the fit runs at code 9 whatever the loop's code, and the same presets reproduced its free run and first round exactly. The run went on as the bench does, 15 cycles at a time up to 90, and cost 59.6 CPU minutes, 39.6 of them for the first 60 cycles.

| Cycles | lock_error_ps | Residual drift (ps a cycle) | Settle cycle | Final error (ps) | Settled |
|---|---|---|---|---|---|
| 60 | 6.95 | 0.133 | 28 | −5.13 | no |
| 74 (one continuation) | 10.37 | −0.454 | 63 | 0.89 | no |
| 88 (two continuations) | 11.61 | −0.521 | 77 | 1.90 | no |
| 90 (three continuations) | 12.12 | −0.341 | none | 3.72 | no |

Over 60 cycles the code 8 run differs from the code 7 run by at most 8.1 ps while the start error is removed and by at most 1.3 ps from cycle 8 on, and it ends at −4.2 ps against −4.4 ps. The integral path pulls the error to the pump's zero whichever code is set, and one code moves the figures by less than the slow tail does. No transistor run was made at code 8, so this record has no spur figure.

Each continuation restarts from the last vi and vp, placed at the last error, and its first comparison jumped by 14 to 15 ps (−4.2 ps to 10.4 ps at cycle 60, −2.6 ps to 11.6 ps at cycle 74, −2.0 ps to 12.1 ps at cycle 88). The restart loses the pumps' internal state and the ring's amplitude, and each step then decays over about eight cycles to an error 0.6 to 1.6 ps above the one before the join. The figures after 60 cycles are therefore those of the joins and not of the loop (design note on the settling run's continuation).
