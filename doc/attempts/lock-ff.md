# Injected lock at ff: calibration runs out of trim

The rows lock and reference_spur at ff need the injected loop, which the loop bench starts from the code that timing calibration reaches. At ff the calibration walk reaches code 0 with the drift reading unchanged, so the chip would set status.cal_fail and stay in fallback, and the bench stops before the loop run.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first-cut pulsegen, replica of outbuf driven rail to rail | replica 256 ps shorter than pulse centre plus divider path at ff, about 18 codes of 14 ps; walk ended at code 0 | `benches/loop.py` at ff, commit b5435d2 |
| 2 | replica lengthened by an inverter pair with a gate load (133 ps at tt, 99 ps at ff) | still about 157 ps short at ff; the pump-off run at code 8 slipped by six ring periods and beta could not be fitted | `benches/loop.py` at ff, commit 5aa0c02 |
| 3 | balanced PFD and pumps, edge times at a 10 ps step in the core and tight tolerances in the trim deck, replica unchanged | replica 1313.6 ps against a divider delay of 800.4 ps, so the aligned pulse centre (513 ps) lies 42 ps before code 0 (555 ps); the pump-off run at code 0 settled with fb 107 ps late (beta 0.28), and the walk ended at code 0 | `signoff sim signoff/siclo.toml loop --corner ff`, commit c99f4c1 |

The cause is measured. Driven by the ring's own node waveforms, the real outbuf takes 391, 382 and 402 ps from the stage-1 crossing to its output at tt, ss and ff, because the ring's swing follows its virtual supply. The replica's copy of outbuf is driven rail to rail and takes 218, 285 and 168 ps, so the replica runs fast at ff and slow at ss, and a fixed delay can't centre both. Attempt 3 changed nothing in the replica, and the accurate edge times confirm the gap. The fix planned for the replica is a copy of outbuf driven by a scaled ring stage on a buffered copy of the ring's virtual supply, so that its delay follows the ring's swing.

In attempt 2 the pump-off injected run at code 8 did not settle at all. After the first pulse the fb edge moved by 7.47 ns, six ring periods, and the fit of beta failed. The pulse at code 8 lands about 160 ps from the stage-1 crossing at ff, and the slip was read then as an extra edge at the stage-1 buffer from shorting p1 and n1 there, which the dividers counted. The pulse bench must check, once it exists, that a pulse anywhere in a ring period adds or removes no divider count. Whether that slip came from the pulse or from the dividers' first count after power-up, which can be short with no pulse at all (design note on the dividers' first count), is not settled, because that run did not record the fb edges before the first pulse.

The loop bench of commits 750b2ea and ad28c98 (`signoff sim signoff/siclo.toml loop --corner ff`) ended the same way as attempt 3: the drift read the same from code 8 to code 0. These runs changed nothing aimed at ff and are not counted as attempts.

## Met after the replica change
With the replica's buffer copy driven by a ring stage on a follower of vr (design note on the replica ring stage), calibration reaches its code at ff and the loop locks. In the CI run of commit f26f47e (`make test`) the loop bench at ff read lock_error_ps 12.14, spur −47.32 dBc and 5.975 mW, with beta 0.388 from its pump-off fit and calibrated code 7.

## The two-run form at ff
The loop bench in its two-run form ran at ff by hand (`signoff sim signoff/siclo.toml loop --corner ff`, commit a577827 with the fitted divider of 163975c, in a scratch copy of the configuration whose loop time-out was raised to 300 minutes). It met every lock row at ff. Calibration reached code 3, three codes below the predicted 6.58, so the first try of this run stopped when the walk left the measured codes; the bench now measures every code that the walk reaches.

| Figure | Value |
|---|---|
| beta, settled error at code 7 (whole-core pump-off run) | 0.388, 42.8 ps |
| calibrated code, vi preset | 3, 1.1593 V |
| fit rounds (pull, neutral rad, beta, settled error ps) | 1.967, 0, 0.310, 16.5; 1.967, −0.132, 0.295, 45.7; 2.766, −0.120, 0.415, 39.4; 2.534, −0.127, 0.380, 41.9 |
| lock_error_ps, residual drift, settle cycle | 3.25 ps, 0.021 ps a cycle, 17 |
| settling run's final error | −2.87 ps after 60 cycles |
| transistor run: start error, transistor_error_ps, count errors | 4.92 ps, 4.63 ps, 0 |
| spur, power | −43.83 dBc, 5.975 mW |
| step_error_pct | 14.2 |
| CPU | 112.6 minutes (presets 24.1, settling fit and run 54.1, transistor run 26.7) |
