# The model's pull after a 50 ps step, and the edge that fb is launched from

## Failure

At tt the loop bench missed model_agreement at 20.9 % (commit 46cebc8 by hand, and again at commit 301d77e on a quiet machine). The whole miss is at the comparison where the reference moves. The transistor run removed 21.2 ps of the 50 ps step in that comparison, and the model, pulling with a sine of slope β = 0.216, removed 10.8 ps. From the next comparison on, both records shrank by the same share a cycle: 37 and 36 % from cycle 4 to 5, 41 and 40 % from 5 to 6, 44 and 44 % from 6 to 7. So the small-signal β and the pumps agree, and only the first, large pull differs.

The transistor run's own edges (transistor.txt of the quiet run at 301d77e, read with siclo.decks.edges) show where the pull happens. At the step comparison clk0, read 0.47 ns after the moved reference edge, lay 0.7 ps later than in the unmoved cycles, and fb, 1.73 ns after it, lay 21 ps later. clk0 at the next cycle lay 20.6 ps later too. The pulse of the moved edge therefore moved the ring by about 21 ps and the move lasted. The replica delay was 1762.4 ps at the step as before it.

## Cause, as far as it was measured

The pulse's phase response is no sine. The sweep and fine walk of the pulse bench's method read 6.8 ps at 19 ps past the neutral point and 28.9 ps at 101 ps past it, with nothing measured in between, so the model's sine could not follow the part where a 50 ps step puts the pulse (33 ps past the neutral point at tt, since the loop rests 17.6 ps before it).

## Change

- The loop bench's phase response has a third run, the far walk: eight pulses on the ring deck from 0.5 T/32 past the neutral point, each 0.6 T/32 later against the free ring (siclo.injection, FAR_FIRST, FAR_STRIDE, FAR_PULSES). β and the neutral point still come from the sweep and the fine walk alone, so that β keeps the pulse bench's definition.
- The model takes the measured steps, far walk included, as its phase response (LoopParameters.response, places past the neutral point with their steps), and interpolates them where it pulled with the sine. β still sets the slow mode and the boost range, which are small-signal figures. The model bench passes no response and keeps the sine.

## Result

`signoff sim <scratch copy of signoff/siclo.toml with the loop time-out raised to 120 minutes> loop --corner tt`, commit 5bfa599, on a machine running up to two other simulations:

| Figure | Before (301d77e) | After (5bfa599) |
|---|---|---|
| far walk, place past the neutral point / step (ps) | not run | +19.0/+4.7, +34.1/+9.0, +45.1/+12.4, +53.2/+14.9, +59.2/+16.7, +63.6/+18.0, +67.0/+20.3, and its first pulse +83.2/+21.6 |
| model error at the step comparison (ps) | −42.10 | −41.35 |
| transistor error there (ps) | −31.65 | −31.69 |
| step_error_pct | 20.9 | 19.3 |
| effective β, transistor and model | 0.423, 0.305 | 0.424, 0.294 |
| settling run planned and run (cycles) | 71 | 66 |
| lock_error_ps, residual drift (ps a cycle) | 3.42, 0.017 | 3.80, 0.032 |
| CPU minutes, phase response and whole bench | 3.15, 19.47 | 4.33, 22.57 |

The ring deck's far walk reads a step of about 9 ps at 33 ps past the neutral point, so the measured shape moves the model's first pull only from 10.8 to 11.6 ps. The row reads 19.3 %, inside its 20 % by 0.7, but the first comparison still differs by 9.7 ps.

The same command at ss and ff on commit 5bfa599, side by side with the fallback bench at ss and ff:

| Corner | far walk, place past the neutral point / step (ps) | error at the step comparison, transistor and model (ps) | step_error_pct | effective β, transistor and model | CPU minutes |
|---|---|---|---|---|---|
| ss | +26.7/+4.9, +42.7/+8.4, +55.8/+11.0, +66.7/+12.9, +76.0/+14.3, +84.2/+15.3, +91.5/+16.2, first pulse +84.1/+14.4 | −37.84, −39.82 | 8.8 | 0.293, 0.258 | 22.70 |
| ff | +15.4/+5.5, +29.0/+11.2, +37.8/+14.9, +43.4/+16.6, +47.2/+18.2, +49.6/+19.2, +51.1/+22.4, first pulse +70.2/+26.3 | −13.16, −26.20 | 26.1 | 0.618, 0.400 | 25.39 |

At ss the model with the sine had read 3.0 % (commit 46cebc8 by hand), so the measured shape moved ss the other way, though still well inside the row. At ff the transistor loop removed 30.6 ps of the step at the step comparison and the model 17.6 ps. The row is missed at ff. The transistor ring moves about twice as far at that place as the ring deck does. Why is not measured yet: the whole core's ring sees pulsegen, vtoi and the pumps on the same supply and bias, which the ring deck models with capacitors and a held vp. The settling run's fitted ring takes its table from the same ring deck and has the same gap.

## Cause found: fb is launched by the edge under the pulse

The far walk's own run (far.txt of the tt run at 5bfa599) holds clk1 as well as the ring's crossings. Read edge by edge, the clk1 edge of the crossing under each pulse moves far more than the ring's phase does:

| Place of the pulse after the stage-1 crossing (ps) | 2.3 | 17.4 | 28.4 | 36.5 | 42.4 | 50.2 | 66.4 |
|---|---|---|---|---|---|---|---|
| phase step, read two periods later (ps) | 4.7 | 9.0 | 12.4 | 14.9 | 16.7 | 20.3 | 21.6 |
| step of the clk1 edge of the crossing under the pulse (ps) | 20.3 | 26.5 | 31.2 | 34.5 | 37.0 | 40.0 | 48.3 |

In the whole core that edge is the one that launches fb. The loop bench's presets put the divider 893.3 ps after the stage-1 crossing at tt, and in the transistor run fb came 1760 ps after the reference edge and the neutral point lies 16.7 ps before that crossing, so the crossing under the pulse is the one whose edge reaches fb. The comparison of the step's cycle therefore reads the clock edge's step, and the cycles after it read the phase, which is what the transistor run showed: a large move at the step comparison, then the model's decay.

## Second change

- The phase response of the loop bench also reads, for each pulse of the sweep, fine walk and far walk, how far the clk1 edge of the crossing under the pulse moved from where the line of crossings before the pulse put it (siclo.pulse.launch_steps, siclo.injection.clock_steps).
- The model's response holds both steps. The pulse moves the ring's phase by the phase step, and the comparison of the pulse's own cycle reads the clock edge's step instead; the pumps take that comparison, as the PFD does. Without a measured response the model keeps the sine and reads the phase.

## Result of the second change

`signoff sim <scratch copy of signoff/siclo.toml with the loop time-out raised to 120 minutes> loop --corner C`: tt and ff on commit e32a1b6, ss on commit 99911f1, whose settling plan at ss was the same 80 cycles as e32a1b6's, so that its settling and transistor runs are those of e32a1b6. Four to five simulations ran at a time on the machine.

| Corner | error at the step comparison, transistor and model (ps) | step_error_pct | first-cycle correction, transistor and model (%) | effective β, transistor and model | CPU minutes |
|---|---|---|---|---|---|
| tt | −31.69, −31.88 | 5.9 | 65.5, 64.1 | 0.426, 0.408 | 31.68 |
| ss | −37.84, −39.15 | 2.6 | 42.0, 40.7 | 0.258, 0.249 | 27.32 |
| ff | −13.16, model within 4.2 % of the step throughout | 4.2 | 79.3, 83.4 | 0.575, 0.606 | 33.38 |

The settling runs were planned at 66, 80 and 90 cycles and read lock_error_ps 3.80, 3.51 and 2.70 with residual drift 0.032, 0.041 and 0.001 ps a cycle, as at 5bfa599. The first-cycle correction and the effective β are read against the model's own unmoved baseline, so their transistor figures moved with the model although the transistor runs did not.

The plan of the settling run keeps the phase steps alone (siclo.settling.planned_cycles): the fitted ring has no clock step of its own, and with the clock steps the model planned 140 cycles at tt, 80 at ss and 66 at ff.

The CI runs of commits 50a0786 and c849d1e (`.ci/run` on a clean clone) read the same step_error_pct, 5.9, 2.6 and 4.2 %, and the same effective β at every corner.
