# bias: V-to-I start-up held on at 105 C

In the first version of the V-to-I core the start-up's sense device was a 2 um standard NMOS with its gate on emitter1. At 105 C emitter1 sits at 0.58 V, and at 1.89 V that device no longer sank the weak pull-up. The kick device stayed on and pulled the core gate down, so ibn_vtoi read 19.4 uA instead of 12.4 uA at tt, and the two branch nodes were 68 mV apart.

The sense device is now a 4 um lvt NMOS. The branch nodes then agree to within 1 mV at every corner and temperature, and the current at 105 C moves by 0.04% from 1.71 to 1.89 V.

These figures come from DC runs of the bias block under a private configuration, on the working tree on top of commit 5b515b3. No committed bench prints them. The ring bench (`make ring CORNER=ss`, CI run of commit f26f47e) shows the core starting at 105 °C through its band frequencies.
