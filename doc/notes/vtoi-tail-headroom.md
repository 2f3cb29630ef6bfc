# vtoi: tail sinks leave saturation at the bottom of the window

The first V-to-I used vmid = 0.55 vdd with 10 um lvt input devices and 9 um tail sinks. In a DC sweep of vi at ss, the incremental gain at vmid - 0.25 V was twice its value at vmid. The vi-side tail dropped into triode, so its current fell with vi and added to the gain.

vmid is now 0.6 vdd (1.08 V at tt, 1.03 V at ss). The input devices are 40 um wide, which lowers their gate-source voltage, and the tails are 36 um with a 8 um diode, which lowers their saturation voltage at the same 45 uA. gm now holds within 5% over vmid +- 0.25 V at all three corners. The top of the window at ss (1.28 V) still leaves 0.43 V to vdd for the pumps.
