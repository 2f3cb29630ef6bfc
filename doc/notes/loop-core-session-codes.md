# One core session for the free and the injected preset runs

To save an ngspice start, the free run and the pump-off injected run were put into one session of the whole core, both at the vi of the oscillator deck. Two faults showed at tt (`signoff sim signoff/siclo.toml loop --corner tt`, after commit fc883ed).

The dividers power up in a state that the operating point picks, and the operating point changes with inj_en. The first fb edge came at 21.2 ns with injection off and at 11.2 ns with it on, so a reference placed from the free run's first edge put the injected run half a reference cycle off, and the bench stopped with an fb edge before the first reference edge. Every change of codes in a core session now gets its own search for the first fb edge, with the reference held off during it.

At that vi the whole core drifted by −29.8 ps a cycle, and with β at 0.18 the pulses held the phase 166 ps away from where a drift-free ring would settle. The settled error was corrected by the drift over β, which assumes that the pulse's pull stays linear that far from its crossing. It put the settled error at code 8 at 164 ps, so calibration reached code 1, while the geometry of the replica and divider delays gave code 6.2. The injected run is again a session of its own, run at the vi that cancels the free drift, so that the pulses settle near their crossing as they do after fallback lock.
