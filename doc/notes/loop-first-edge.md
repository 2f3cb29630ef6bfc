# Dividers and PFD power up in an arbitrary state

The first loop run with the codes on tie cells found no fb edge in its first 25 ns, and vi fell by 62 mV in that time. The operating point had left the PFD's dn flip-flop set and the dividers in a state whose first fb edge came after 25 ns. In the preset runs, whose codes differed, the first edge came at 11 ns.

The bench now clears the PFD through an initial condition on its reset net, runs each whole-core session first with the reference held off to find the first fb edge, and places the reference against it. When that edge comes too early for the reference path to meet it, the session is run again with the ring started from the next of its eight phases, which moves the dividers' operating point.
