# cp_int: the boost's dump node at 0.5 pF

With 26 source units the boost branch carries about 110 µA at code 7. While one switch of a pair is on out and the other on b_dump, the whole of that current goes into b_dump, whose buffer sinks only about 10 µA. The most likely cause of the error below is that step. With 0.5 pF on b_dump (the same as the base pump's dump), 30 ps of skew moves it by several millivolts, and node_bu and node_bd, which carry 26 drain junctions each, take the difference to out when the switches change over. Such a charge does not scale with the code, and the error was indeed largest in picoseconds at code 0.

With 0.5 pF the pump bench read −9.3 ps at ff, code 0 and the window's bottom, close to the 10 ps limit, and 12.5 ps with ss devices at −40 °C, code 0 and the window's top. b_dump now has 2 pF. Every zero with the boost on at tt, ss and ff then lies within 1.8 ps.

| Case, boost on | ss, 0.5 pF | ss, 2 pF | ff, 0.5 pF | ff, 2 pF | ss devices at −40 °C, 0.5 pF | ss devices at −40 °C, 2 pF |
|---|---|---|---|---|---|---|
| vmid, code 3 | 1.60 | 0.90 | 0.00 | 0.19 | −4.27 | −4.31 |
| bottom, code 0 | −3.45 | 1.65 | −9.31 | 0.61 | 0.67 | 4.17 |
| top, code 0 | 4.80 | −0.24 | 3.83 | 0.38 | 12.47 | 10.04 |
| bottom, code 7 | −1.41 | 0.09 | −4.23 | 0.57 | 4.66 | 5.87 |
| top, code 7 | 4.10 | 0.76 | 2.21 | 0.32 | 10.14 | 8.58 |

Zeros in ps. Runs: `signoff sim signoff/siclo.toml pump --corner ss` and `--corner ff`, and `signoff sim build/h2/crossings.toml pump --corner ss_cold` (a private configuration with the crossed corners), on working trees on top of 1cf1af7 with 15 switch units. The crossed corner still missed with 2 pF, by 0.04 ps, until the replica was balanced (notes on the boost replica switches and on the pumps at the crossed corners).
