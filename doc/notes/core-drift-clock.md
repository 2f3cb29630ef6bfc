# Drift comparator clocked with the pump pulses

siclo_core first clocked the drift comparator with ref_pfd. The pump pulses start at the ref_pfd edge, so the comparator decided while charge was still flowing onto the sense capacitor, and its reading depended on the pulse in flight.

The comparator is now clocked by the reference through a kit inverter, so it decides on the falling edge, half a reference cycle away from the pulses. The logic samples drift on the next rising edge.
