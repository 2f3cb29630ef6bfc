# cp_prop: current cut to a quarter

cp_prop's up and dn outputs are each four copies of the reference device. One copy is always on, and the other three take their gates through transmission gates from the mirror's gate lines. With prop_cut set, the gates of the three are pulled to their rails, so the pump carries a quarter of its current. The copies that stay on see no series device, so the ratio holds without trimming.

The pump bench holds up and then dn on, with and without prop_cut, and prints each cut current as a fraction of the uncut one. The bench also runs a pump zero with the cut, vi at vmid and code 3 with the boost on.

| Corner | prop_cut_up_ratio | prop_cut_dn_ratio | prop_zero_ps | prop_cut_zero_ps |
|---|---|---|---|---|
| tt | 0.2510 | 0.2502 | −5.46 | −15.47 |
| ss | 0.2511 | 0.2505 | −2.65 | −13.66 |
| ff | 0.2510 | 0.2498 | −4.73 | −14.61 |
| ss devices, −40 °C | 0.2510 | 0.2505 | −5.38 | −19.04 |
| ff devices, 105 °C, 1.71 V | 0.2537 | 0.2515 | −5.03 | −30.99 |
| ss devices, res and cap low | 0.2518 | 0.2518 | −7.61 | −13.68 |
| ff devices, res and cap high | 0.2509 | 0.2499 | −3.74 | −14.10 |

The cut holds within 1.5 % of a quarter everywhere. The proportional pump's own zero moves from about −5 ps to −13 to −31 ps with the cut. Its switches and their channel charge are unchanged while the current falls to a quarter, so a fixed charge weighs four times as much in picoseconds. No row limits this zero. Its net charge each cycle goes through R_P and settles as a small offset of vp, which the integral path takes up.

Runs: `signoff sim signoff/siclo.toml pump --corner CORNER` on the tree of commit e21595c, and the crossed corners with `signoff sim build/h2/crossings.toml pump --corner NAME` on the same tree (note on the pumps at the crossed corners).
