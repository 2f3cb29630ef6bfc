# vtoi: tail currents followed vmid over the supply

vmid is 0.6 vdd, and the tails' drains sit a gate-source voltage below it. From 1.71 to 1.89 V they rise by 95 mV, and with the 1 um tails the V-to-I's current at vi = vp = vmid rose by 1.07% at tt, although ibn_vtoi was constant to 0.02%. At 4 um the rise was still 0.64%.

The tails are now 4 um long, and the diode that takes ibn is held at the tails' drain voltage by an lvt follower with its gate on vmid, sized at the input devices' current density. The current now moves by 0.04% at -40 C, 0.04% at 27 C and 0.12% at 105 C over the supply at tt (0.14% at ff and 105 C). Figures from a DC deck of bias, vtoi and a band-mirror copy under a private configuration, working tree on top of 5b515b3.
