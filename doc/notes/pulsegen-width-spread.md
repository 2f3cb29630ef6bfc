# Pulse width set by gate delays spreads too far

The first pulse former ended the pulse with a poly resistor and MIM capacitor delay, and started it a chain of eight inverters after the trimmed edge, so that the chain delay was subtracted from the rc delay. In the pulse bench the width at code 8 was 289 ps at tt, 454 ps at ss and 171 ps at ff, far outside 200 to 300 ps.

The parts bench showed why. The rc delay alone spreads 1.8 to 1 from ss to ff (resistor and capacitor both high at ss), the inverter chain spreads only 1.65 to 1, and the minimum inverter that sensed the slow rc ramp added 190 ps at ss against 30 ps at ff. Subtracting a chain that spreads less than the rc delay makes the spread worse, not better.

The pulse now ends when a capacitor, precharged while ref is low, is discharged by four copies of the ibn diode (40 uA) past the threshold of an inverter. In the parts bench with an ideal 10 uA into ibn this spread only 218 to 242 ps over the three corners. The width now follows ibn, so it is only as steady as the bias current over corners.
