# Injection strength at ss and tt

The row holds beta, the fraction of the ring's phase error that one pulse removes near the aligned point, to at least 0.25. The pulse bench reads it as the slope of the phase step against pulse position, fitted over the pulses within T/8 of the stable neutral point in its sweep at 800 MHz.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | switch as in the first transistor loop (5, 2, 4 and 8 units of 0.115 um at L = 0.3 um, regular threshold), pulse 267 ps at tt | beta 0.192 at tt, 0.152 at ss (0.255 at ff) | `signoff sim build/B2/siclo.toml pulse --corner tt`, `--corner ss` and `--corner ff`, working tree on top of 5b515b3 |

The loop bench's pump-off injected runs gave 0.282 at tt and 0.233 at ss for the same switch. The two readings differ by a similar factor at both corners. The phase step is far from linear over T/8 (at tt it stays near -17 ps from 150 ps to 30 ps before the crossing and then rises steeply), so a straight line over that reach reads a lower slope than the settled loop does. Only five or so of the 17 pulses fall within the reach, and a finer sweep near the neutral point would settle which reading the row should use. The switch itself has not been changed yet. Low-threshold switch units, which conduct more at ss, are the next step.

At half the time step the same bench read 0.156 at tt instead of 0.192, because the swept pulses landed at other positions (design note on the pulse bench at half its step). The figure is therefore also not yet accurate to the 0.01 that the row needs.

## 2026-12-23: beta as the slope at the neutral point
No circuit was changed. beta is now the slope of a line through the pulses within T/32 of the neutral point, with a second run that walks the pulse through it in small steps (note "Pulse bench: beta read as a secant over T/8"). The sweep runs at 800 MHz in the band that band search keeps.

| Corner | beta | Neutral point (ps) |
|---|---|---|
| tt | 0.215 | -16.4 |
| ss | 0.180 | -8.5 |
| ff | 0.292 | -20.5 |

The row is still missed at tt and ss. The model bench's shorter version of the same measurement read 0.221 at tt and 0.184 at ss. Runs: `signoff sim signoff/siclo.toml pulse --corner CORNER --out build/pulse-CORNER`, commit f1286b5 at tt, the same code on top of 0958ea1 at ss, and commit 0aff12d at ff.
