# cp_int: dump buffer offset moved the zero at the window ends

The first dump buffer was a one-stage follower. In a DC run of cp_int at tt with the switches idle, dump sat 4.7 mV above out at vmid − 0.25 V and 5.3 mV below it at vmid + 0.25 V, with code 0 and no boost. The offset is systematic, because the follower's two input devices see drain voltages that differ by the distance between out and the mirror diode. Every transfer of a current source between dump and out recharges node_up and node_dn, about 30 fF together, by that difference. At 4.2 uA, 5 mV is 0.16 fC a cycle, or 37 ps.

The buffer now has two stages. The output stage is eight copies of the first stage's load device, fed by four copies of its tail, so the first stage's output sits where its diode does and only the second stage's gain separates them. The same DC run gives dump within 0.25 mV of out over the window at every code, with or without the boost. A 0.5 pF Miller capacitor keeps the loop stable with the 0.5 pF on dump, and dump returns to within 0.1 mV of out before the next cycle.
