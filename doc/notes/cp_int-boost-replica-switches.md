# cp_int: boost replica switches denser than the branch's

The boost's trim loop sets the dn current equal to the up current in a replica of two source units and two units of each switch. Once the branch's switches were kept at 15 units for 26 source units (note on the boost's switches), each branch switch carried 1.7 times the current of a replica switch. The branch's PMOS switch then needs a larger source-gate voltage, node_bu sits higher than the replica's node, and the uncascoded up source of the branch gives less current than the replica's. A DC run of cp_int alone at ss and with ss devices at −40 °C, with up or dn held on, showed dn above up by 1.0 to 2.0 % with the boost on, the most at the window's top with code 7. Held through the PFD's overlap of about 420 ps, 1.7 % would move the pump's zero by about 7 ps.

The replica's switches are now single devices of 15/26 of the switch width for each source unit (0.69 um PMOS, 0.58 um low-threshold NMOS), so they carry the branch's current density. With ss devices at −40 °C the held mismatch fell to 0.3 to 0.4 % at the window's bottom and 0.8 to 1.3 % at its top.

| Case, boost on | tt before | tt after | ss before | ss after | ff before | ff after | ss devices at −40 °C before | after |
|---|---|---|---|---|---|---|---|---|
| vmid, code 3 | −1.73 | −2.32 | 0.90 | 0.16 | 0.19 | −0.07 | −4.31 | −6.48 |
| bottom, code 0 | −0.27 | −2.57 | 1.65 | −2.75 | 0.61 | −0.07 | 4.17 | 1.34 |
| top, code 0 | −1.51 | −1.15 | −0.24 | −0.02 | 0.38 | 0.79 | 10.04 | 9.68 |
| bottom, code 7 | −0.32 | −2.57 | 0.09 | −1.93 | 0.57 | −1.59 | 5.87 | 3.09 |
| top, code 7 | −1.16 | −1.51 | 0.76 | 0.46 | 0.32 | 0.48 | 8.58 | 7.06 |

Zeros in ps. The zeros moved by 2 to 4 ps at most, less than the held mismatch suggests, and stay within 2.8 ps at tt, ss and ff. At −40 °C with ss devices the top of the window remains near the limit.

Runs: `signoff sim signoff/siclo.toml pump --corner CORNER` and, for the crossed corner and the DC runs, a private configuration under build/, on working trees on top of 086ceb4.
