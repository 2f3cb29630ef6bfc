# CPU of the loop and fallback benches

The whole-core deck costs about 14 ms of CPU a time point at the 10 ps step, about 1.3 s a nanosecond, and every ngspice start of it spends about 21 s expanding the netlist. The presets therefore run on the smallest deck that shows each of them, several transients to a session.

| Stage | Deck | loop, tt (min) | fallback, tt (min) |
|---|---|---|---|
| band and vi | oscillator, 2 sessions | 0.47 | 0.54 |
| trim delays, 16 codes | pulse generator | 1.17 | |
| pump and sensor zeros | PFD, cp_int and drift | 2.72 | 0.97 (pump only) |
| free drift, divider and replica delays, pump-off injected run | whole core, 2 sessions | 6.79 | 2.88 (free run only) |
| closed loop, 33 or 30 cycles | whole core | 15.60 | 14.72 |
| Total | | 26.76 | 19.11 |

The runs are `signoff sim signoff/siclo.toml loop --corner tt --out build/E/run-tt-2` and `signoff sim signoff/siclo.toml fallback --corner tt --out build/E/run-fb-tt-2`, working tree on top of 0fe5a1a.

We saved about 2 minutes of presets against the runs of commit ad28c98 (28.5 at tt). The free run no longer places the reference against a first fb edge, so it needs no 50 ns search run, and the pump-off injected run fits β from five cycles instead of six. Neither bench meets its share yet (24 and 14 minutes).

- The closed loop alone takes 15 minutes for 32 cycles plus the 50 ns search for the first fb edge. A run of about 45 cycles would take 21 minutes, so the injected run can only meet 16 minutes with a faster slow mode and a shorter run, and the settled-plus-20-cycles rule then sets the length.
- The pump-off injected run still needs its own session, because its vi follows from the free run's drift.
- The loop bench stays under 30 minutes at tt, so the whole-core run is kept. The two-run form (a settling run with behavioural oscillator and dividers, and ten cycles on transistors started in lock) is not built.

## The two-run form on this machine

The loop and fallback benches were rebuilt around a transistor run from a given state (design note on the transistor run with a reference step). The settling run's module was not yet in the tree, so the loop bench ran its presets and the transistor run and then stopped with a non-zero exit. The whole core cost 35 to 51 ms of CPU a time point here, three to four times the 14 ms of the earlier table, and about 5 s a nanosecond at the 10 ps step.

| Stage | loop, tt (min) | fallback, tt (min) |
|---|---|---|
| band, vi and both gains (oscillator deck, 2 sessions) | 3.09 | 3.02 |
| pumps, C_I and C_P (op and ac), pump zero, and in the loop the sensor's zero | 15.35 | 4.81 |
| whole-core free run, 127 ns | 12.61 | 10.24 |
| trim delays at 8 codes and the pump-off injected run (loop only) | 20.76 | |
| transistor run, 16 or 22 reference cycles and the 50 ns search for the first fb edge | 28.99 | 27.15 |
| Total | 80.83 | 45.27 |

The loop run is `signoff sim signoff/siclo.toml loop --corner tt --out build/loop-tt` at commit 51753ad. The fallback run is `python3 benches/fallback.py` at tt, commit 94de490, started by hand with the sign-off tool's tt header and netlist, so that the bench's 60-minute limit could not stop it on a loaded machine (it took 48 minutes of wall time). It ran without the tool's ngspice start-up file (ngbehavior=hsa), which at tt moved the free drift by 0.01 ps a cycle and left band, gains, pump zero and replica delay as the loop bench printed them. Neither bench meets its share (23 and 13 minutes). Measuring the trim delays at eight codes instead of sixteen saved well under a minute. The sensor's zero (6 to 10 runs of 352 ns on the PFD, pump and sensor deck) and the pump-off injected run on the whole core now cost more than the transistor run itself, and the free run costs four times its share. At 5 s a nanosecond the shares of the CPU table can only be met with fewer nanoseconds of whole core: a shorter free run (two fb periods after the divider's first count), the pump-off fit folded into the transistor run's held-off search, and the sensor's zero read from fewer, shorter windows.
