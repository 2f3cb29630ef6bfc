# Edge times lost to ngspice's default tolerances

The loop bench read its trim delays from a transient with a 50 ps maximum step and the whole core at 25 ps, both at ngspice's default tolerances. We reran the bench's own decks at tt (from `signoff sim signoff/siclo.toml loop --corner tt` at commit 332b3a0) with other step settings and compared them with a 5 ps step.

| Deck | Setting | Pulse centre, codes 0, 8, 15 (ps) | Pulse width (ps) | Replica (ps) |
|---|---|---|---|---|
| trim | 5 ps step | 693.5, 873.5, 1021.3 | 268.5 to 270.1 | 1726.2 to 1726.8 |
| trim | 50 ps, defaults | 722.3, 886.3, 1038.1 | 220.1 to 244.9 | 1743.5 to 1782.4 |
| trim | 50 ps, reltol=1e-4 trtol=1 | 693.3, 873.1, 1020.9 | 268.4 to 270.1 | 1726.1 to 1727.0 |

At the default tolerances a 50 ps step misplaced the pulse centre by up to 29 ps and the replica by up to 57 ps, which is why the trim steps read 6.8 to 38.6 ps and the calibrated code moved between runs. With reltol=1e-4 and trtol=1 the same deck agrees with the 5 ps run within 0.4 ps at about twice the default cost, so the trim and sensor decks now use those options.

The whole core behaves the same way. We reran the pump-off injected run at code 8 for three reference cycles from one fixed reference delay. At 25 ps with trtol=1 the injection pulse came out 4.4 ps narrow and fb moved away from the 5 ps run by about 10 ps a cycle, because the ring's period itself carries the integration error. Tighter tolerances at 25 ps, or gear integration, did not close the gap. At a 10 ps step the pulse width was within 1.2 ps, its timing within 0.8 ps and the ref_pfd edge within 1.5 ps of the 5 ps run, while fb still drifted about 4 ps a cycle apart from it (0.02 % of the ring's frequency). The bench measures the free-running drift at the loop's own step and corrects vi for it, so that drift is taken out of the preset. Every session of the whole core now runs at 10 ps, which costs about 2.5 times as much as 25 ps did.
