# pump_zero_window

The row holds the largest integral pump zero to 10 ps, taken over both ends of the control window (vmid ± 0.25 V), codes 0, 3 and 7, and the boost on and off (pump bench).

## Current state

The row is met. The CI runs of commits f26f47e and e70fcc2 read 6.31, 6.98 and 4.49 ps at tt, ss and ff, and `signoff sim signoff/siclo.toml pump --corner tt` at commit 689dbe0 read 6.31 ps.

## Attempts

The attempts were made on scratch copies of the pump testbench with the working tree on top of 0fe5a1a, one corner at a time. They are not kept in the project.

| Attempt | Change | Figure (largest zero) | Run |
|---|---|---|---|
| 0 | first cut with a one-stage dump buffer and a diode-fed NMOS mirror | 34.7 ps tt, 70.8 ps ss, 20.9 ps ff | `signoff sim signoff/siclo.toml pump --corner tt` and the same at ss and ff |
| 1 | replica branch whose transconductor trims the NMOS mirror's diode current, two-stage dump buffer | 51.9 ps tt (vmid − 0.25 V, code 0, no boost) | scratch pump testbench at tt |
| 2 | attempt 1 with regular NMOS dn switches of 1 um instead of 2 um low-threshold ones | 18.6 ps tt | scratch pump testbench at tt |
| 3 | attempt 1 with low-threshold NMOS dn switches of 1 um | 17.0 ps tt, 19.1 ps ss, 16.2 ps ff (vmid + 0.25 V, code 7, boost) | scratch pump testbench at each corner |
| 4 | attempt 3 with the cascodes of both mirrors at half width | 8.7 ps tt, 9.7 ps ss, 7.6 ps ff | scratch pump testbench at each corner |

Attempt 1 showed that the old buffer's offset, which grew with vi, had hidden a second error at the bottom of the window. Once dump followed out within 0.25 mV, the channel charge of the low-threshold dn switch moved the zero there by up to 52 ps. Attempts 2 and 3 traded that charge against the switch's strength at the top. Attempt 4 met the row but left 9.7 ps at ss, at the bottom of the window with code 0.

The design that meets the row combines attempts 2 and 4, with regular 1 um dn switches and half-width cascodes. The notes on the dump buffer offset, on the dn current set at the output voltage and on the dn switch charge and cascode junctions describe it.

| Corner | pump_zero_ps | pump_zero_abs_ps | Run |
|---|---|---|---|
| tt | −4.88 | 6.31 | `signoff sim signoff/siclo.toml pump --corner tt`, working tree on top of 0fe5a1a |
| ss | −4.29 | 6.98 | `signoff sim signoff/siclo.toml pump --corner ss`, working tree on top of 0fe5a1a |
| ff | −4.27 | 4.49 | `signoff sim signoff/siclo.toml pump --corner ff`, working tree on top of 0fe5a1a |
