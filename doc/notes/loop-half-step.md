# Loop figures at half the time step

A hand run of the tt loop deck of commit 750b2ea at a 5 ps step read lock_error_ps 10.6 against 6.1 at the bench's 10 ps. That run changed the step of the loop deck alone and kept the presets measured at 10 ps. The whole core's ring frequency carries an integration error that depends on the step, and the bench takes it out by measuring the free drift at the loop's own step and correcting vi for it. At 5 ps the free drift read −8.6 ps a cycle against −30.1 ps at 10 ps, so a 5 ps loop started from the 10 ps vi preset ran about 21 ps a cycle off its equilibrium (about 2 mV of vi). With β near 0.28 the pulses alone would hold such a drift about 50 ps away, and the slow integral path was still removing it over the last 20 cycles. The edge times were not at fault.

The bench takes a step scale (`--step-scale`) that multiplies every maximum time step, presets and loop alike, so that a half-step check reruns the whole bench. At the time of these runs it could also come from `LOOP_STEP_SCALE` in the environment. That route has since been removed, so that no environment variable reaches a signed-off run, and `make loop OPTIONS="--step-scale 0.5"` passes it instead. We ran both at tt from the same circuits (commit 0fe5a1a with the loop bench moved onto siclo/session.py, before the free-run and replica changes of the same day):

    signoff sim signoff/siclo.toml loop --corner tt --out build/E/run-tt-1
    LOOP_STEP_SCALE=0.5 signoff sim signoff/siclo.toml loop --corner tt --out build/E/run-tt-half

| Figure | Bench step (core 10 ps) | Half step (core 5 ps) | Change |
|---|---|---|---|
| lock_error_ps | 6.09 | 5.81 | −0.28 |
| spur_dbc | −45.74 | −45.15 | +0.59 dB |
| power_mw | 5.779 | 5.777 | −0.002 |
| final_error_ps | −3.28 | −3.13 | +0.15 |
| residual_drift_ps | 0.238 | 0.233 | −0.005 |
| settle_cycle | 7 | 7 | 0 |
| trim_step_max_ps, min | 23.43, 20.78 | 23.44, 20.78 | 0.01 |
| sensor_zero_ps, pump_zero_ps | 10.5, 6.5 | 10.6, 6.6 | 0.1 |
| settled_error_ps | 75.7 | 76.6 | 0.9 |
| divider_delay_ps, replica_delay_ps | 893.5, 1726.5 | 893.1, 1726.5 | −0.4, 0 |
| beta | 0.282 | 0.285 | 0.003 |
| calibrated code, vi preset | 4, 1.1090 V | 4, 1.1085 V | 0, −0.5 mV |
| free_drift_ps | −30.07 | −8.63 | 21.4 |
| CPU minutes | 28.5 | 48.6 | |

The phase error of every cycle moved by at most 1.75 ps, in the first two cycles, and by at most 0.28 ps over the last 20 cycles, where lock_error_ps is read. Every figure with a limit therefore holds to within 1 ps (0.6 dB for the spur) at half the step. The free drift is not such a figure: it measures the simulation's own frequency error and is corrected out.

We keep the 10 ps core step. A deck of the whole core must never be run at another step than the presets it starts from.
