# cp_int: dn switch charge and cascode junctions at the window ends

Once dump followed out within a millivolt, the pump's zero moved to 52 ps at vmid − 0.25 V with code 0 and no boost (scratch copy of the pump testbench at tt). The previous buffer's offset, which grew as vi fell, had been cancelling this error. The dn switches were 2 um low-threshold devices. Near the bottom of the window they carry about 1.5 fC of channel charge, and a part of it reaches out at every pulse. Regular 1 um NMOS switches leave little channel charge there, and node_dn falls far enough to pass the full current at the top of the window.

A smaller error remained at the top with code 7 and the boost, 17 ps at tt and 19 ps at ss, and it did not depend on the dn switch. It came from node_up, which dipped by 60 mV each time a switch pair changed over. The 40 um PMOS cascode's drain made up most of that node's capacitance. The cascodes of both mirrors now have half the width. This costs some headroom. In a DC run at ss with code 7 and the boost, the up current at vmid + 0.25 V is 10% below its value at the bottom of the window, and the replica trim holds the dn current within 3% of it. With both changes every zero in the pump testbench lies between -7 and 0 ps at tt, ss and ff.
