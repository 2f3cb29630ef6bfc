# Injected lock at ff: calibration runs out of trim

The rows lock and reference_spur at ff need the injected loop, which the loop bench starts from the code that timing calibration reaches. At ff the calibration walk reaches code 0 with the drift reading unchanged, so the chip would set status.cal_fail and stay in fallback, and the bench stops before the loop run.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first-cut pulsegen, replica of outbuf driven rail to rail | replica 256 ps shorter than pulse centre plus divider path at ff, about 18 codes of 14 ps; walk ended at code 0 | `benches/loop.py` at ff, commit b5435d2 |
| 2 | replica lengthened by an inverter pair with a gate load (133 ps at tt, 99 ps at ff) | still about 157 ps short at ff; the pump-off run at code 8 slipped by six ring periods and beta could not be fitted | `benches/loop.py` at ff, commit 5aa0c02 |

The cause is measured. Driven by the ring's own node waveforms, the real outbuf takes 391, 382 and 402 ps from the stage-1 crossing to its output at tt, ss and ff, because the ring's swing follows its virtual supply. The replica's copy of outbuf is driven rail to rail and takes 218, 285 and 168 ps, so the replica runs fast at ff and slow at ss, and a fixed delay can't centre both. A replica whose buffer delay is set by a bias current into a gate capacitor, as the pulse width now is, or a replica fed from a copy of the ring's bias, is the next attempt.

In attempt 2 the pump-off injected run at code 8 did not settle at all. After the first pulse the fb edge moved by 7.47 ns, six ring periods, and the fit of beta failed. The pulse at code 8 lands about 160 ps from the stage-1 crossing at ff, and shorting p1 and n1 there produced an extra edge at the stage-1 buffer, which the dividers counted. A pulse far from its crossing can therefore move fb by whole ring periods, which the pulse bench must check once it exists.
