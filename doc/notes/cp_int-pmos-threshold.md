# cp_int: standard PMOS too slow to switch on for the pump sources

The first cut used sky130_fd_pr__pfet_01v8 for the PMOS mirror and the up steering switch. In the DC pump deck at ss, the up current fell by up to 25% near the top of the window at code 7 with the boost on. The standard PMOS needs about 1.0 to 1.1 V of gate drive at 10 uA once L is 0.35 um or more. The mirror sources went into triode, and the steering switch and the vi transmission gate dropped 0.4 V between them at 26 uA.

The mirror, cascodes, steering switches and PMOS halves of the transmission gates now use sky130_fd_pr__pfet_01v8_lvt (about 0.5 V at the same current). The switches were widened to 4 um. The same change was made in cp_prop. With it, up and dn match within 3% over vmid +- 0.25 V at every corner and code.
