# Loop runs started off their presets

We ran the loop bench twice with a preset moved on purpose, from the working tree on top of 0fe5a1a at about 20:20 UTC (bias, vtoi, cp_int and pulsegen under change). The bench then took the offsets from `LOOP_VI_OFFSET` (volts added to the vi preset) and `LOOP_TRIM_OFFSET` (codes added to the calibrated code). They are now the command-line options `--vi-offset` and `--trim-offset`, passed by `make loop OPTIONS=...`, and no environment variable reaches the bench.

| Run | Corner | Start | lock_error_ps | spur_dbc | power_mw | residual_drift_ps | step_error_pct | CPU min |
|---|---|---|---|---|---|---|---|---|
| `LOOP_VI_OFFSET=0.01 signoff sim signoff/siclo.toml loop --corner tt --out build/E/run-tt-vi10` | tt | vi preset 1.1036 V plus 10 mV, code 6 | 180.41 | −36.57 | 5.989 | 3.913 | 443.5 | 32.77 |
| `LOOP_TRIM_OFFSET=1 signoff sim signoff/siclo.toml loop --corner ss --out build/E/run-ss-trim1` | ss | code 8 against the calibrated 7, β 0.161 | 16.80 | −59.52 | 6.181 | 0.315 | 7.0 | 31.07 |

- With vi 10 mV high the ring runs about 3.8 MHz fast. The pulses pull fb from 129 ps late to 253 ps early within eight cycles, and the boosted integral path then brings it back slowly: a mean of 52.5 ps early over the last 16 of its 33 cycles and still moving 3.9 ps a cycle. The bench reports the run as unsettled, as it must. The model follows the same course (−179 ps at its deepest), but the step error is scaled by the error at the second comparison, which was only 17 ps here, so 443.5 % says little. A faster slow mode (a larger boost) is what shortens this recovery.
- With the trim one code late at ss the loop still meets lock (16.80 ps against 25) and the spur limit with 29 dB to spare, and the model agrees within 7.0 %. The run does not settle by the bench's rule either (0.315 ps a cycle). β at ss (0.161) is below the 0.25 to 0.35 that the injection needs.
- Both runs took over 30 CPU minutes, the ss one at 31.07.
