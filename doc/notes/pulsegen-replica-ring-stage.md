# Replica outbuf driven by a copy of a ring stage

The ref_pfd replica copies the divider path from the outbuf on. Its outbuf copy was driven rail to rail, while the ring drives the real outbuf with its own swing, which follows the ring's virtual supply vr. The copy took 218, 285 and 168 ps against 391, 382 and 402 ps for the real buffer at tt, ss and ff, so the replica ran fast at ff and slow at ss, and calibration ran out of trim at ff (the attempts on injected lock at ff).

The outbuf copy is now driven by a sixteenth of a ring stage (rp and rn), at the ring's device lengths and loaded by a sixteenth of the next stage's gates. It runs from vrr, which a follower holds at the ring's vr:

- The follower is an NMOS pair (w=16 l=0.5) on an 80 uA tail with an lvt PMOS mirror, and vrr carries 3 pF of MIM. With a regular PMOS mirror the diode sat 0.35 V below vr at ss, the input device left saturation and vrr settled 90 mV low. With the lvt mirror vrr settles within 5 to 6 mV of vr at ss and ff, and within 1 mV at tt.
- The stage copy switches only twice a reference cycle. It draws about 25 fC an edge, which the 3 pF holds to about 8 mV.
- vrr starts from the operating point up to 0.4 V away from its running value and settles in about 20 ns, so the bench reads the replica after at least two reference edges.
- The copy is driven by the replica's centre edge (leadr, and delayr one inverter earlier), not by a copy of the inj driver. Driven from the inj driver copy it crossed 185 ps after that edge at tt and the replica ran 244 ps long.
- The replica ramp now runs at four times the pulse ramp's current, a quarter of the pulse width.

Without further delay the replica then ran 160, about 170 and 124 ps short of the aligning delay at tt, ss and ff (free-running deck at 800 MHz, 65 ns, band 3, 6 and 1, vi near vmid). The loaded inverter pair after the TSPC copy was kept for that. It adds 133, 186 and 99 ps.

## Results

The pulse bench at each corner (`signoff sim build/B2/siclo.toml pulse --corner tt`, and ss and ff, a copy of the project's configuration with the same pulse bench, working tree on top of 5b515b3). The aligning code is given over the six points of three ratios and both window ends.

| Corner | Trim step (ps) | Aligning code | Worst distance from 8 | Trim margin (ps) | Neutral point (ps) |
|---|---|---|---|---|---|
| tt | 21.1 to 23.0 | 5.76 to 7.21 | 2.24 | 130.2 | -45.9 |
| ss | 34.0 to 36.6 | 7.90 to 8.84 | 0.84 | 211.1 | -29.0 |
| ff | 13.0 to 14.4 | 4.07 to 11.83 | 3.93 | 41.7 | -42.1 |

The replica follows the ring across its operating points. At ff it grew by 678 ps from 900 MHz (band 2, vi at the top of the window) to 456 MHz (band 0, vi at the bottom), while the divider delay grew by 572 ps. That 456 MHz point is the one outlier, with code 11.8 against 4.1 to 5.6 at the other ff points. The neutral point comes from the pulse sweep at 800 MHz and is applied at every point, which the bench states in its output.
