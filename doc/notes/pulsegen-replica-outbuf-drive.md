# Replica outbuf drive

The ref_pfd replica copies the divider path from the outbuf on, but its outbuf copy is driven rail to rail by the replica inj driver. In the running core the ring drives the real outbuf with a swing of 0 to about 1.0 V (1.15 V at ss, 0.95 V at ff), crossing near 0.5 V, so the input pair works close to its threshold. The loop bench's free-running core deck showed the replica short of the divider path by 167 ps at tt, 77 ps at ss and 256 ps at ff.

We drove an outbuf (loaded by div2 and 10 fF) with the recorded p1 and n1 waveforms of that deck. The delay from the differential crossing to clk1 was 391 ps at tt, 382 ps at ss and 402 ps at ff. The rail-driven copy in pulsegen took 218, 285 and 168 ps. The real delay stays flat because the ring's swing rises at the slow corner, where the input pair needs it.

## Fix

An inverter pair loaded by an 8 fF NMOS gate now sits between the TSPC copy and the retiming flip-flop. It lengthens ref to ref_pfd by about 125 ps at tt, which takes out the tt error minus the 43 ps at which the integral pump settles.

We could not make a ring-like drive inside pulsegen that tracks over the corners. Low-swing drives made from a diode-stack rail, a poly divider with MIM or a cross-coupled lvt pair gave a swing that stays near 1 V at every corner or even shrinks at ss. With such a swing the copy's delay spread even more than with the rail-to-rail drive (for example 413, 536 and 322 ps from the crossing at tt, ss and ff). Tracking needs the ring's own supply (vr) or a copy of its bias, which pulsegen does not receive.

## Results

Pulse deck with the bias block, code 8, 10 ps time step. The last two columns add the change to the loop bench figures.

| Corner | ref to ref_pfd before (ps) | after (ps) | Change (ps) | Loop bench estimate (ps) | Needed, centre plus divider (ps) |
|---|---|---|---|---|---|
| tt | 1569 | 1702 | 133 | 1744 | 1778 |
| ss | 2127 | 2313 | 186 | 2351 | 2242 |
| ff | 1195 | 1294 | 99 | 1335 | 1492 |

The pulse width and centre did not change. The replica is now about 110 ps long at ss and about 157 ps short at ff, so the calibrated code will sit near 11 at ss and near 0 at ff (steps of 35 and 14 ps).
