# The fitted divider must drive fb through the kit buffer

The first settling runs at tt never settled. The error fell to 6.8 ps by cycle 8 and then rose by 0.4 to 1 ps a cycle, while vi fell, as if the integral pump rested with fb about 30 ps late. The sensor deck puts the pump's zero at −2.6 ps.

## Cause

We read the pump's charge a cycle straight from the 40-cycle settling record. vi changes only at the PFD's pulses, and its step a cycle falls linearly with the error, at 0.0027 mV a ps, close to the sensor deck's 0.0029 mV a ps. The step crosses zero near +30 ps, so the pump itself rested there in the fitted deck.

The pump deck of the loop bench was then run with one change at a time, each as two 16-cycle runs with fb ±40 ps about the reference edge:

| Deck | Integral pump's zero (ps) |
|---|---|
| as in the bench, both PFD inputs from kit buf_2 cells | −2.6 |
| with cp_prop on the same up and dn lines and their wire loads | −3.4 |
| the same, with vi at the settling run's 1.1014 V | −3.4 |
| ref_pfd from the transistor pulse generator, injecting into 50 fF | −5.6 |
| fb from an ideal 30 ps edge through 1 Ω, no buffer | +31.6 |
| the same with a 0.6 ns wide fb pulse, as the fitted divider makes | +31.6 |

The fitted divn drove fb from a behavioural source with a 30 ps edge, while the transistor divn drives it from a sky130_fd_sc_hd__buf_2. Against the 0.9 V crossing, where the bench reads the error, the PFD's flip-flops respond to the sharp edge 34 ps earlier than to the buffered one. The pulse generator's slower ref_pfd edge (177 ps from 10 to 90 %) moves the zero by only 3 ps.

## Fix

The fitted divn now drives the kit buffer of the transistor divider, and the buffer drives fb. The free run of the fitted deck takes up the buffer's delay in the divider line, and a test checks that both dividers drive fb from the same kit cell.

With that change alone, the same presets and the same 60-cycle run settled. The run is `settling_run` called with the tt presets of the earlier runs (commit b67130f, circuits unchanged since) by a script outside the repository, on the tool's tt header and netlist, on the working tree of commit 163975c.

| Figure | Behavioural fb (40 cycles) | fb through buf_2 (60 cycles) |
|---|---|---|
| lock_error_ps | 26.51 | 4.93 |
| residual_drift_ps | 0.371 | 0.067 |
| settle_cycle | 22 | 22 |
| final error | 24.1 ps, rising | −3.9 ps, toward −2.6 |
| settled | no | yes |
| fit rounds | 3 | 5 |
| CPU, fit and run (min) | 16.5 and 30.8 | 24.4 and 25.2 |

The pump-off fit, which has no pump, could not show the fault.
