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
