# Model against transistors from the second comparison

The loop and fallback benches build the model's LoopParameters from their own presets and run siclo.model.step_response beside the transistor loop. The measured values are β, the mean trim step, the aligning code (the settled code less the pump-off run's settled error over the trim step), the pump's and the sensor's zeros, vmid, K_V at the preset (on both inputs and at both ends of the window) and the band frequencies of the oscillator deck, scaled by the whole core's free drift. Bands that were not run are placed 1.12 times apart from the nearest one that was. The pump currents, R_P, C_P, C_I and the boost keep the model's design values, because no preset measures them.

With both records started at the first comparison, the tt loop of build/E/run-tt-1 gave a step error of 45 %. Between the first and second comparisons the transistor error rose from 112.1 to 121.8 ps, where the model fell to 71.2 ps, and from then on the two agreed within a few ps. The model holds no start-up state of the dividers, PFD or pumps, and we have not traced which of them costs the transistor loop those 44 ps. Both records now start at the second comparison (session.MODEL_START), which gave 3.8 % on the same run, computed afterwards from its phase errors with the bench's own comparison.

| Run | Mode | step_error_pct | lock_error_ps | spur_dbc | power_mw | Model's slow mode |
|---|---|---|---|---|---|---|
| `signoff sim signoff/siclo.toml loop --corner tt --out build/E/run-tt-2` | injected | 5.9 | 13.02 | −60.98 | 5.986 | 19.9 cycles |
| `signoff sim signoff/siclo.toml fallback --corner tt --out build/E/run-fb-tt-2` | fallback | 8.2 | 13.94 | −63.04 | 5.849 | |

Both runs used the working tree on top of 0fe5a1a at about 19:50 UTC, with bias, vtoi, cp_int and pulsegen under change. Neither run settles by the bench's rule (residual drift 0.274 and −0.301 ps a cycle against 0.1). The injected loop's slow mode is 19.9 cycles in the model at the boost of 4, and the model puts the boost for 10 cycles at about 7.4 at tt and 6.2 at ss. The fallback loop overshoots to −14 ps at cycle 23 and is still returning toward the pump's zero (−2.6 ps) when its 30 cycles end, in the model as on transistors.

## Withdrawn

The start at the second comparison from the transistor's own error, on design values of the pump currents, boost, R_P and C_I and with K_V on vp taken equal to K_V on vi, is withdrawn. The benches now start the model at the comparison where the transistor run's reference moves, from that run's state, on the corner's measured values (design note on the transistor run with a reference step).
