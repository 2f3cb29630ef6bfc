# ring: injection strength spread over corners

The first injection switch was a single 1 um NMOS across p1 and n1. In a scratch deck with a 250 ps pulse at about 800 MHz, beta was 0.19 at ss (band 6), 0.32 at tt (band 3) and 0.51 at ff (band 1). A slow ring needs more current, and so a higher band, for the same frequency, while the switch is the same device in every band.

The switch is now split like the band mirror: 5 units gated by inj alone, and 2, 4 and 8 units each in a stack with an NMOS gated by the band bit, with a unit of 0.115 um at L = 0.3 um. Its conductance then follows the ring current. beta is now 0.26 at ss, 0.31 at tt and 0.35 at ff. The dummy switches on stages 0, 2 and 3 have the same stacks with their inj gates tied to vss, so every stage still carries the same load in every band.
