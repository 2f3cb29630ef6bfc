# cp_int: a short boost mirror with one-unit diode and replica

To halve the drain junctions on node_bu and node_bd we tried the boost mirrors at L = 0.5 um with half the units: 13 source units against one diode unit and one replica unit on each side, the same W/L and current as 26 units at L = 1 um. The pump bench at ss read pump_zero 10.6 ps and 18.5 ps at the window's top with code 7, and every boost-on zero at ss moved 8 to 14 ps positive. At ff the top of the window read 10.9 ps.

The most likely cause is the short channel. An uncascoded L = 0.5 um source changes its current far more with its drain voltage, and one diode unit and one replica unit average no mismatch of the edge between them and the 13 copies. The mirrors were kept at L = 1 um with a 2 : 26 ratio, and the switch and dump node changes were used instead.

Runs: `signoff sim signoff/siclo.toml pump --corner ss` and `--corner ff` on a working tree on top of 1cf1af7.
