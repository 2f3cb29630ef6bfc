# cp_int: boost switches at one unit a source unit

The boost branch went from 15 to 26 source units to raise its share from 7.5 to 13 times the base current. With its steering switches scaled the same way (26 units of each switch, one a source unit), the pump bench at ff put the zero with the boost on at −12.3 ps at the window's bottom with code 0 and +8.9 ps at its top, against −5.5 and +3.6 ps with the 15-unit branch.

The cause was not isolated. The change added about 70 % to the gate load on up, upb, dn and dnb and to the switch junctions on node_bu, node_bd and b_out, and both move the moment at which the boost's charge starts and stops.

The switches now keep 15 units for 26 source units. Each passes about 7 µA instead of 4 µA, about 30 mV at 110 µA, and the PFD's load is what it was with the 15-unit branch. The replica keeps two source units and two switch units. With this change alone the ff zero at the bottom of the window came back to −9.3 ps (the note on the boost's dump capacitor takes it further).

| Boost switches | ff, bottom, code 0 (ps) | ff, top, code 0 (ps) | ff, bottom, code 7 (ps) | ff, top, code 7 (ps) |
|---|---|---|---|---|
| 15 source units, 15 switch units | −5.53 | 3.64 | −2.37 | 3.17 |
| 26 source units, 26 switch units | −12.34 | 8.89 | −5.08 | 5.06 |
| 26 source units, 15 switch units | −9.31 | 3.83 | −4.23 | 2.21 |

Runs: `signoff sim signoff/siclo.toml pump --corner ff` on working trees on top of 1cf1af7, boost-on cases of the pump bench.
