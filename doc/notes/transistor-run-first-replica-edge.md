# The first reference edge of a transistor run reaches the PFD late

The transistor runs place the reference against the first fb edge of a held-off search, so that fb meets ref_pfd at a chosen error at the first comparison. In the fallback bench that error is the pump's zero, −2.6 ps at tt and −2.3 ps at ss. The runs read −45.9 ps and −56.8 ps at the first comparison instead, and +4.8 ps and +6.4 ps at the second, so the loop spent its first unmoved cycle removing a disturbance of about 45 ps (`signoff sim signoff/siclo.toml fallback --corner tt` and `--corner ss`, commit a577827, in a scratch copy of the configuration whose fallback time-out was raised so that the bench could finish).

## Cause

The placement is right and the replica is not. The replica's trim copy holds code 8, so seven of its unit loads have their switches tied off. Their bottom plates float on the switches' drain junctions. At the operating point the reference is low, tnr is high and those plates sit at ground. The first falling edge of tnr pulls them below ground until the junctions conduct, so for that one edge the seven units load tnr as if they were switched on. From the second edge on the plates ride about 1.25 V above ground and no longer load tnr. This is the effect of the design note on the trim step's history, met here at power-up.

A scratch deck of bias and pulsegen alone, with vr held at 0.963 V by a source through 100 Ω and the reference held off for 40 ns, showed it at tt (`signoff sim` at tt on commit a3b708b, whose circuits are unchanged since):

| Reference edge | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| Replica delay (ps) | 1801.1 | 1754.3 | 1753.7 | 1753.4 | 1753.2 |
| Floating plate before the edge (V) | 0.000 | 1.241 | 1.266 | 1.280 | 1.290 |

The first edge is 47 ps late, which matches the 45 ps at tt, and the 70 ps at ss scale with the trim step (36 ps at ss against 22 ps at tt). The settling of about a picosecond that follows comes with the plates and ibn still creeping, ibn by 2.6 mV over the same edges.

## Fix

Every transistor run now starts with a single short pulse on the reference (vprime, in series under vref). It rises at 0.3 ns, stays high for 0.8 ns and has the reference's own 100 ps edges. The pulse is present in the held-off search and in the run, so both see the same history and the first fb edge found by the search is still the one that the run meets. The reference falls again before the replica clocks its retiming flip-flop, which is cleared while the reference is low, so ref_pfd does not rise and the PFD and pumps see nothing of it. In fallback inj_en is low, so no injection pulse is formed either. In the injected loop bench the prime makes one pulse near the start in both the search and the run, which moves the ring's phase in both alike. The change adds no nanoseconds of whole core.

The circuit is left as it is. On the chip the floating plates delay only the first reference edge after power-up, many microseconds before band search and calibration end, so the prime is a start condition of the bench and not a repair.

The width matters. A 0.4 ns pulse left the plates at 0.76 V and the next edge 2.2 ps late after 40 ns, because tnr did not swing fully. With 0.8 ns the plates reach 1.05 V at tt and 1.18 V at ff, and the first placed edge is within 0.1 ps (tt) and 0.7 ps (ff) of the second after 40 ns. At ff, where the replica is shortest (1.41 ns), ref_pfd still did not rise. Placed 8 ns after the prime, the first edge was 4.2 and 3.6 ps late at tt and ff, because vrr, the follower output that supplies the stage copy, was still 2.6 and 1.8 mV low after the prime in that deck. These two runs used the same scratch deck at a 4 ps step. A primed search therefore places the reference no earlier than 2 ns after the prime has ended (3.3 ns from the start), and starts the ring from its next phase otherwise, as it does for an early first fb edge. The runs below placed it about 19 ns from the start, and this guard came after them.

The transistor figures now ignore the prime's source edge, read the replica delay at every placed edge, and fail when a ref_pfd edge comes before the first placed reference edge, which would mean that the prime reached the PFD. The fallback bench prints first_replica_excess_ps, the first placed delay less the mean of the last eight.

## Result

The fallback bench was run again at tt and ss with the prime (`signoff sim <scratch copy of signoff/siclo.toml with the fallback time-out raised to 300 minutes> fallback --corner tt --out build/fb-tt`, and the same with `--corner ss --out build/fb-ss`, commit 2de2574).

| Corner | Pump zero (ps) | First error, before (ps) | First error, now (ps) | Second error, now (ps) | first_replica_excess_ps |
|---|---|---|---|---|---|
| tt | −2.6 | −45.9 | 1.10 | −4.15 | −5.03 |
| ss | −2.3 | −56.8 | −1.94 | −1.73 | −0.99 |

At ss the first comparison now lands within 0.4 ps of the pump's zero and the two unmoved cycles hold still. At tt the first placed edge is 5 ps early against the run's own later edges, and 3.7 ps early against the free run's replica (1760.7 ps) that the placement uses, so the first error reads 3.7 ps above the pump's zero. The run's own replica settles at 1762.0 ps at tt and 2257.2 ps at ss. The early first edge at tt is not explained yet. vrr still settling from its operating point, about 19 ns after the start, is a likely cause.

Both runs still end well above the pump's zero (8.9 ps at tt, 15.0 ps at ss, still rising at ss), so the fallback loop's rest in the whole core is not the pump's zero of the sensor deck. That, and not the start, is what is left of the miss of model agreement in fallback at ss (the attempts on model agreement).

In injected mode the prime did not help the first comparison. The loop bench at tt (`signoff sim <scratch copy of signoff/siclo.toml with the loop time-out raised to 300 minutes> loop --corner tt`, commit 1359b6d) was placed at the settling run's final error of −4.06 ps and read 38.51 ps at the first comparison and −3.53 ps at the second, where the run without the prime (commit a577827) read 21.34 and 9.88 ps against −3.90. The second comparison is now at rest, but the first is 42.6 ps off. With inj_en set, the prime also forms an injection pulse, but before the search, so that pulse alone should not move the placement. The cause is not measured, and the step comparison at tt rose from 2.9 % to 18.1 % (the attempts on model agreement).
