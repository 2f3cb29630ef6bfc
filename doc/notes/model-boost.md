# Model: boost of the integral pump in injected mode

The injected loop's slow mode is the eigenvalue nearest 1 of the loop's map from one reference cycle to the next (phase error, vi and the charge left on C_P, with the pulse removing β of the error). The plan allows a time constant of 10 reference cycles at every corner and both window ends. The boost is the ratio of cp_int's current with inj_en set to its current without, which the model bench measures at both window ends and at vmid.

cp_int's boost is now a branch of its own at 13 times the base current, 14 times in all. The model bench measures it at 14.1 to 14.2 at the window's bottom and 13.4 at its top at every corner, and the slow mode is 4.1, 5.0 and 3.0 cycles at tt, ss and ff. The earlier boost of 3.9 left 18.3, 22.1 and 17.9 cycles (CI run of e70fcc2).

## Choice of the factor

The model bench's boost_needed is taken at the β that it measures (0.22, 0.18 and 0.31 at tt, ss and ff), and it asks for 6.0 to 6.6. β is still to be raised into the 0.25 to 0.35 of the injection strength rows, and a larger β needs a larger boost, so the factor was chosen for β = 0.35. We recomputed the model's boost_needed with the same cycle map (siclo.model.boost_range) on the parameters that each run printed, with only β replaced, and once more with cp_prop's current cut to a quarter, as it is in injected lock. The model bench of that time ran cp_prop at full current in both modes. It now takes the cut in injected lock (design note on cp_prop's cut and the jitter estimate), and with the V-to-I's repair it reads a slow mode of 6.94, 8.08 and 3.92 cycles at tt, ss and ff (commit c2a211c).

| Figure | tt | ss | ff |
|---|---|---|---|
| Measured boost, window bottom, vmid, top | 14.12, 13.86, 13.40 | 14.10, 13.85, 13.43 | 14.18, 13.91, 13.40 |
| Measured β | 0.221 | 0.183 | 0.305 |
| slow_mode_cycles | 4.06 | 4.99 | 3.03 |
| boost_needed at the measured β | 6.04 | 6.27 | 6.62 |
| boost_needed at β 0.35 | 9.93 | 12.83 | 7.73 |
| boost_needed at β 0.35, cp_prop cut | 7.44 | 9.98 | 5.57 |
| Slow mode at β 0.35 and the measured boost (cycles) | 6.80 | 9.45 | 4.71 |
| Slow mode with cp_prop cut at the measured β (cycles) | 6.62 | 8.15 | 4.69 |
| boost_stable_max | 562.7 | 777.8 | 384.2 |

The smallest measured boost, 13.4 at the window's top, is twice the largest boost_needed of the bench at its measured β, including the older 6.95 at ss. At β = 0.35 it is 5 % over the 12.83 that ss needs with cp_prop at full current, and 34 % over the 9.98 that it needs with the cut. The V-to-I's proportional pair is being changed, which moves K_V on vp and with it these figures. If that change raises the need at ss by more than 5 %, only the cut keeps the slow mode at β = 0.35 within 10 cycles. The cut alone raises the slow mode at the measured β, because the proportional path then carries less of the correction, but it stays within 8.2 cycles.

A larger branch did not fit. The uncascoded up source has about 0.26 V at ss with vi at the window's top, and the branch at 26 units already needed its switches and dump node changed to keep the pump's zero within 10 ps (notes on the boost's switches and dump node).

## Runs

`signoff sim signoff/siclo.toml model --corner CORNER` at tt, ss and ff on the tree of commit e21595c. The runs at e2ae2ba, before the boost replica was balanced, gave the same figures within 0.07 in the boost and 0.01 in every other row of the table. The figures at β 0.35 and with the cut come from the parameters in the runs' command logs, fed to siclo.model.boost_range and siclo.model.slow_time_constant.
