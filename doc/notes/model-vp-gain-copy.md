# K_V on vp read with the tail copy following

After the transistor runs got a clean start (design note on the prime's clearance), the fallback loop's first-cycle correction on transistors read 16, 14 and 11 % below the model's at tt, ss and ff. The gap had one sign at every corner, so we looked for a gain or a pole that the model lacked.

## Cause

The model took K_V on vp from the whole core's gain runs (`core.vp_gain`). Those runs hold a test current into vp from the operating point on, so the vp pair's tail copy settles to the moved vbp before the run starts. The copy closes a positive loop through vbp, and at DC it adds about 7 % to K_V on vp. In lock the copy takes its gate through a filter of 5 to 9 kHz (design note on the tail copy's filter), so over the loop's first microseconds it stays where it was and the loop sees the lower gain.

We checked this at tt on the fallback bench's own gain deck. With the copy's gate held by an .ic at its value without the test current, K_V on vp read 271.9 MHz/V, against 292.6 MHz/V with the copy following (0.929 times).

A smaller part is the V-to-I's own lag. A 40 mV step on vp, held by a bench source and set against a run without it, moves the ring's edges as a pole of 0.93, 1.39 and 0.65 ns behind a delay of 0.44, 0.47 and 0.42 ns at tt, ss and ff. The fit misses the edges by about 0.1 ps rms. The same step gives K_V on vp 0.932, 0.953 and 0.902 times the gain runs' reading. A step on vi gave a shorter lag (0.6, 0.8 and 0.5 ns in all) in scratch runs outside the benches, and the model puts vp's lag on both inputs.

## Fix

- The fallback and model benches run the step (`core.vtoi_lag`, about 1.1 CPU minutes a corner) and the model takes its K_V on vp and its lag (vtoi_lag, a pole on both inputs in the cycle-level loop, the cycle map, the loop in s and the noise transfers). The gain runs' reading is printed beside it as kv_vp_followed_mhz_per_v.
- The lower gain and the lag took 3 to 5 degrees from the fallback phase margin, which fell to 54.7, 53.7 and 53.8 degrees at tt, ss and ff against its 55. C_I goes from 10 to 12.5 pF (five units of 2.5 pF), which moves the zero down by the same factor.
- The model bench now reads C_I and C_P from the kit's model, as the fallback and loop benches do, where it used the plan's 10 and 0.6 pF.
- With the lag a large boost makes the injected loop ring, so the boost that meets the slow mode is searched from below.
- The jitter bench (`make jitter`) read K_V on vp from the oscillator deck alone and left out the lag, so its fallback estimate no longer matched the model bench's. Both benches now take their gains through one function (`loop_gains` in benches/model.py), and the model bench prints each source's share in fallback as well as injected.

We also tried R_P I_P 7 % higher through cp_prop's bias units (21 to 19), which gave 56.84, 55.76 and 56.13 degrees in the model bench. It was withdrawn, because the pump bench's rp_ip read 0.365 V at ss before it, so 7 % more would leave its window of 0.2805 to 0.3795 V. That pump figure is a scaling, not a run.

## Results

Hand runs of commit 96b0cca, `signoff sim signoff/siclo.toml BENCH --corner CORNER --out FOLDER` at tt, ss and ff. The model and pump benches ran beside six other simulations on 8 cores, and the fallback bench's three corners ran side by side with nothing else.

| Figure | tt | ss | ff |
|---|---|---|---|
| fallback first-cycle correction, transistors against model (%) | 10.5 against 11.4 | 7.1 against 7.5 | 15.6 against 15.6 |
| fallback step_error_pct | 4.1 | 2.7 | 5.3 |
| fallback lock_error_ps | 6.39 | 6.56 | 7.16 |
| K_V on vp from the step, fallback bench (MHz/V) | 272.7 | 204.8 | 344.6 |
| model bench fallback_bandwidth, worst (MHz) | 1.595 | 1.303 | 2.248 |
| model bench fallback_phase_margin (deg) | 58.95 | 59.67 | 56.27 |
| model bench C_I and C_P from the kit's model (pF) | 12.43, 0.602 | 13.93, 0.679 | 11.00, 0.530 |
| model bench vtoi_lag (ns) | 1.284 | 1.775 | 0.979 |
| model bench slow_mode (cycles) | 7.16 | 7.47 | 4.16 |
| model bench jitter_injected and jitter_fallback (ps) | 5.637, 9.985 | 5.741, 10.895 | 4.324, 9.314 |
| pump bench rp_ip (V) | 0.343 | 0.365 | 0.325 |

The first cycle now agrees within 8, 5 and 0 % at tt, ss and ff, where it differed by 16, 14 and 11 % before the step's gain and the lag (commit acac4b1). The attempts on the fallback's agreement with the model and on the fallback bandwidth list the runs in between.

The loop bench still takes K_V on vp from its gain runs. Its comparison with the model under injection met its row at 4.7 and 3.1 % at tt and ff (commit 0c7664b) and was not rerun with the step's gain.
