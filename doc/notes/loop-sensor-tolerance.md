# Drift sensor readings dominated by integration error

In the loop bench's sensor deck at tt the sensed voltage after 16 windows jumped by up to 60 mV between fb skews 2 ps apart, and the comparator's reading did not change monotonically with the skew. The sense capacitor is 0.25 pF, so 1 fC of charge error a cycle moves it by 60 mV over the window, and ngspice's default relative tolerance allowed that much error in the pump's charge.

The sensor deck now runs with reltol=1e-4. A check run with a 10 ps step limit gave the same readings within 1.5 mV, about 1 ps of skew, at a fifth of the cost. The loop deck keeps the default tolerance, because the same charge error on the 10 pF C_I moves vi by only 0.1 mV a cycle.
