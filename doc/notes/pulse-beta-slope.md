# Pulse bench: beta read as a secant over T/8

The pulse bench fitted a straight line through the swept pulses within T/8 of the neutral point and called its slope beta. The phase step is far from a straight line there. At tt it stays near -17 ps from 140 ps to 100 ps before the crossing, climbs slowly to about -3 ps at 20 ps before it, and then rises steeply to +31 ps at 100 ps after it. A line over T/8 (155 ps either side) therefore read a slope that depended on where the few pulses within the reach fell. It gave 0.169 at tt while the loop bench's own fit on the same circuit read 0.27, and it moved by 0.036 at half the time step because the pulses landed elsewhere.

beta now has one definition, in siclo/pulse.py, used by the pulse bench and the model bench alike: the slope of a line through the pulses within T/32 (39 ps at 800 MHz) either side of the rising zero of the step, with at least two pulses on each side. The 17-pulse sweep over the whole period still finds the rising zero and counts fb periods. A second run then walks the pulse through that zero in small steps. It starts as the sweep did, so its crossings up to its first pulse follow the sweep's, and its reference edges are spaced a whole number of ring periods plus T/160, starting 1.5 T/32 before the sweep's zero. Each pulse then lands a little later against the ring than the one before, less the step it caused, so the positions close in on the neutral point from below and settle just past it.

At tt the walk put ten pulses within T/32 of the neutral point (between -58 and +3 ps from the stage-1 crossing), and beta read 0.215 with the neutral point at -16.4 ps. The line over T/8 had put the neutral point at -30.4 ps at tt (the bench at d3dd594, in a run stopped after its ring stage). The first pulse of a walk lands about 50 ps off its planned place, because the reference buffer's first edge after an idle start is slower, which the fit does not need. Run: `signoff sim signoff/siclo.toml pulse --corner tt --out build/pulse-tt`, commit f1286b5.
