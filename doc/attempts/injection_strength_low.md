# injection_strength_low

The row holds beta of the pulse bench, the fraction of the ring's phase error that one pulse removes near the stage-1 crossing at 800 MHz, to at least 0.25. Since the design review (C5) beta has one definition, the slope of the phase step against pulse position at the neutral point.

## Current state

The row is missed at tt and ss. In the CI run of commit fddc7d2 the pulse bench read 0.217, 0.195 and 0.298 at tt, ss and ff; the injection switch and pulse width are still unchanged. In the CI run of commit e70fcc2 the pulse bench read 0.197, 0.183 and 0.292 at tt, ss and ff. `signoff sim signoff/siclo.toml pulse --corner tt` at commit 689dbe0 read 0.196 at tt. The injection switch and pulse width are unchanged since the first transistor loop. The repair that the review asks for (C5), a pulse width set by a current that follows a replica switch unit's conductance, is not built, and the crossing runs are not made.

The design review (E3) quotes 0.215, 0.183 and 0.291 for the pulse bench beside 0.270, 0.168 and 0.388 for the loop bench's fit of the same circuit, a secant from a pump-off run started 100 ps off, so the circuit still has two β. The pulse bench at 689dbe0 read 0.196 at tt, not 0.215, and the review's tt figure equals that of attempt 3 below.

## Attempts

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | switch as in the first transistor loop (5, 2, 4 and 8 units of 0.115 um at L = 0.3 um, regular threshold), pulse 267 ps at tt, beta as a straight line over the pulses within T/8 of the neutral point | 0.192 at tt, 0.152 at ss, 0.255 at ff | `signoff sim build/B2/siclo.toml pulse --corner tt`, `--corner ss` and `--corner ff`, working tree on top of 5b515b3 |
| 2 | the same switch, on the bench of that commit | 0.169, 0.172 and 0.284 | CI run of commit f26f47e |
| 3 | beta as the slope of a line through the pulses within T/32 of the neutral point, with a second run that walks the pulse through it in small steps, sweep at 800 MHz in the band that band search keeps | 0.215, 0.180 and 0.292 | `signoff sim signoff/siclo.toml pulse --corner CORNER --out build/pulse-CORNER`, commit f1286b5 at tt, the same code on top of 0958ea1 at ss, and commit 0aff12d at ff |
| 4 | the same definition | 0.197, 0.183 and 0.292 | CI run of commit e70fcc2 |

No circuit was changed in any attempt. The loop bench's pump-off injected runs gave 0.282 at tt and 0.233 at ss for the switch of attempt 1. The two readings differed by a similar factor at both corners. The phase step is far from linear over T/8 (at tt it stays near −17 ps from 150 ps to 30 ps before the crossing and then rises steeply), so a straight line over that reach reads a lower slope than the settled loop does. At half the time step the bench of attempt 1 read 0.156 at tt instead of 0.192, because the swept pulses landed at other positions (design note on the pulse bench at half its step).

Attempt 3 gave neutral points of −16.4, −8.5 and −20.5 ps at tt, ss and ff. The model bench's shorter version of the same measurement read 0.221 at tt and 0.184 at ss. Attempts 3 and 4 differ by 0.018 at tt and 0.003 at ss, and the records do not say why. Whether the slope is accurate to 0.01 at half the time step has not been checked (pending row review-l6-pulse).

Low-threshold switch units, which conduct more at ss, were named as the next step and have not been tried.
