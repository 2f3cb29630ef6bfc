# drift: the sensor's reset put the integral pump's charge on vmid

The calibration step bench (`make calibration`, benches calibration_low and calibration_high) runs the whole core on transistors from fallback lock through one CAL_WAIT and one CAL_SENSE with siclo_ctrl's mode words, every mode and trim pin from a kit buffer, at two codes either side of the code where the pulse holds fb at the integral pump's zero. On the circuits of commit 86427a7 the comparator read drift = 0 at both codes at tt and ss, so calibration could not see the pulse timing.

| Corner | Codes | vmid excursion (mV) | fb at the decision (ps) | sense − hold (mV) | drift |
|---|---|---|---|---|---|
| tt | 5, 9 | −76.2, −70.0 | −1174, −1067 | −750, −749 | 0, 0 |
| ss | 6, 10 | −54.1, −50.1 | −868, −743 | −722, −716 | 0, 0 |
| ff | 4, 8 | −6.2, −5.4 | −5.9, +44.0 | −104, +111 | 0, 1 |

fb ran up to 2.7 ns early at tt and 1.6 ns at ss with vi held, and sense railed. Carried on 40 cycles into INJECT_LOCK at tt (`make calibration-lock`), fb swung between −1.9 and +2.2 ns and the largest phase error over the last 8 cycles was 1727.5 ps against 25.

## Cause

In CAL_WAIT cpi_hold steers cp_int's output, boost branch included, onto sense, and drift_rst tied sense and the comparator's hold capacitor to vmid. vmid is the bias block's divider (38 kΩ Thevenin with 2.4 pF) and the V-to-I's reference. The boost mirrors start from off at CAL_WAIT's entry and their unbalanced charge went into vmid. With vi held the ring follows vi − vmid, so fb moved away from ref_pfd, and the larger PFD error drove more boosted charge into vmid the same way (fb early gives dn, dn draws charge from vmid, a lower vmid speeds the ring). At ff the same path moved vmid by 5 to 6 mV and both decisions were right.

## Fix

The reset now ties sense and hold to rst_ref, the output of a follower of vmid inside the drift block, so no pump charge reaches vmid in calibration. The follower is a current-mirror amplifier in unity feedback with a 4:1 push-pull output and 1 pF on its output, its tail biased from vmid like the preamplifier's. In a DC sweep of the drift block alone (a scratch deck outside the tree, vmid from a source at 0.6 vdd and a test current into rst_ref, the kit's models at tt, ss and ff) it sat 6.3, 7.2 and 5.8 mV below vmid at tt, ss and ff, with an output resistance of 6.4, 11 and 3.6 kΩ over ±5 µA. The offset is common to sense and hold, so the comparator does not see it. It adds 19.5 µA at tt. The pulse deck, which tied the drift block's sense to vmid, gives sense a node of its own, because the follower would otherwise drive vmid there.

## Runs after the fix

Hand runs of `make calibration` and `make calibration-lock` on commit 86427a7 with the follower, each with a scratch configuration that raises signoff's time-out, because the machine ran 8 to 16 simulations at once:

| Corner | Codes | vmid excursion (mV) | fb at the decision (ps) | sense − hold (mV) | drift |
|---|---|---|---|---|---|
| tt | 5, 9 | −0.08, +0.10 | −25.1, +42.5 | −103, +72 | 0, 1 |
| ss | 6, 10 | −0.09, +0.11 | −53.8, +41.5 | −30, +174 | 0, 1 |
| ff | 4, 8 | +0.08, +0.10 | −4.0, +43.7 | −37, +106 | 0, 1 |

The `.ci/run` of commit 4e4106b read the same figures for both rows at every corner. The low code at ff sits closest to the pump's zero (fb 4.0 ps early against the zero's 3.1 ps late), because the aligning code there lay about 1.3 codes below the presets' prediction of 5.93.

Carried on 40 cycles into INJECT_LOCK from the low code (`make calibration-lock`), the loop settled at tt and ff and not at ss:

| Corner | Code | Largest phase error, last 8 cycles (ps) | Drift a cycle (ps) | Spur (dBc) | Extremes after the entry (ps) |
|---|---|---|---|---|---|
| tt | 5 | 2.76 | −0.25 | −39.92 | −25.5 to +57.4 |
| ss | 6 | 64.43 | +13.9 | −40.53 | −166.1 to +230.1 |
| ff | 4 | 2.09 | +0.01 | −54.17 | −2.4 to +53.0 |

At the entry vi fell by 2.6, 2.0 and 2.3 mV at tt, ss and ff before the first PFD comparison, and by 4.4, 4.1 and 3.4 mV within 10 ns, far more than the first pulses' charge. At the end of the sense window cp_int's output nodes sat on sense, 121, 91 and 57 mV below vi, and their charge, with that of the nodes that follow them, is the likely path into vi when cpi_hold falls. It is not traced further. The pulse holds the step, but the injected loop at ss, with beta 0.195, does not damp it within 40 cycles. The calibration_lock_error row is missed at ss (doc/attempts, calibration lock error, and the pending item calibration-lock-ss).

## The bench's fallback lock

Each run starts from the preset state (vi at the value that cancels the whole core's free drift, vp at its rest, fb placed at the pump's zero) and runs four cycles of fallback lock before CAL_WAIT. Over the last three, fb lay within 2.2, 4.1 and 2.2 ps of ref_pfd at tt, ss and ff and drifted 0.83, 1.17 and 0.38 ps a cycle toward the loop's rest. The bench allows 2 ps a cycle, which the pulse holds to under 10 ps of settled error with vi frozen. The runs on the circuits of commit 86427a7 and the tt step runs with the follower were made while the bound was 0.4 ps a cycle, which stopped them after printing their figures, and their figures above come from their records through the bench's own step_figures.
