# cp_int: dn current set at the output voltage

The NMOS mirror copied the up current through a diode whose drain sat at its own gate voltage, not at the output's. At the top of the window the up source runs out of headroom, and in a DC run at tt with code 7 and the boost the dn current was 8.6% above the up current at vmid + 0.25 V (34.8 against 32.1 uA). During the 290 ps reset overlap that mismatch is about 0.8 fC a cycle.

A replica branch now carries copies of the up and dn sources and cascodes through switches held on, and meets at node rep. A transconductor compares rep with out and adds or removes current at the NMOS mirror's diode, so the replica's dn current equals its up current with rep at the output voltage. In the same DC run with the final circuit the remaining mismatch is 0.54 uA at that corner of the window (0.74 uA at ss) and 0.06 uA at vmid. The transconductor needs about 40 mV between rep and out to supply that much trim current, so a larger tail would reduce it further.

The first version drove gate_n from the output of a five-transistor amplifier. Its output cannot go below its tail node, and with out at 1.33 V the tail sits near 0.9 V while gate_n needs 0.6 to 0.7 V. The replica node then stayed 185 mV below out. The transconductor's output currents are now mirrored through PMOS and NMOS devices into the diode node, which can sit anywhere between the rails. The loop's dominant pole is the 0.5 pF on rep, and the diode node is the fast one, so no Miller capacitor is needed. In a 200 ns run at vmid + 0.25 V with code 7 and the boost, gate_n moved by less than 20 uV over nine cycles at tt, ss and ff.
