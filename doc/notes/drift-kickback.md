# drift: latch kickback moved the sensed zero by 20 ps

In the sensor-zero deck at tt, the decision of the first drift block flipped 21 ps away from the integral pump's own zero. The latch inputs kicked the sense capacitor by about 60 mV at every clock edge, and sense only recovered at the precharge edge. The pump's dump buffer follows the node it serves, so it was still slewing when the PFD pulses arrived and the switch nodes shared charge with sense. This added about 0.45 fC a cycle that the held reference capacitor did not get.

The latch is now driven through a preamplifier (lvt NMOS pair with diode loads, gain of a few), and the latch input pair was reduced to 2 um. The kickback on sense is now attenuated by the preamplifier's gate-drain capacitance. The same deck gives a sensor zero within 1 ps of the pump zero at tt.
