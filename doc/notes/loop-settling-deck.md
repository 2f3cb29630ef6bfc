# Fitted settling deck of the loop bench

The settling run (siclo/settling.py) runs the loop on the whole core's netlist with the ring, V-to-I, outbufs, div2 and divn swapped for behavioural blocks fitted at the corner (benches/behavioural/fitted_*.spice). Bias, pulsegen, PFD, both pumps and the drift sensor stay on transistors, and so does the reference path. The codes come from tie cells and the reference is placed against the first fb edge of a held-off run, as in the whole core.

## What is fitted from what

| Block | Model | Fitted from |
|---|---|---|
| vtoi | vbp carries the ring frequency, f_zero + K_vi (vi − vi_free) + K_vp (vp − vmid), with the input pair's gate load | the whole core's free-run frequency at vi_free, both gains of the oscillator deck, then f_zero corrected by the deck's own free run |
| ring | quadrature state at 1/16 of the ring frequency, stage phase 16 times its angle, a tabulated phase step taken after each pulse, vr held at the whole core's level | the phase response measured as the pulse bench measures it, at the run's trim code, and vr of the whole core's free run |
| outbuf | stateless soft comparator | none |
| div2, divn | fb from a window one ring period wide on the ring's state, a lossless line, then the kit buffer of the transistor divn | divider delay of the whole core's free run, corrected by the deck's own free run |

The V-to-I is swapped as well, because the ring's frequency is fitted on vi and vp directly. A transistor V-to-I in front of a behavioural ring would count its gain twice, and with an unloaded vbp its output would sit at a rail. Its input capacitance and the load on its bias line are kept.

The fitted ring keeps its free phase while the pulse is high. Two tracking pairs hold the stage phase at the pulse's rise and at its fall, and their sum points at the phase of the pulse's centre. In the 100 ps after the fall the ring then turns by the phase step tabulated for that place. The table holds 33 steps, T/32 apart from half a period before the neutral point to half a period after it.

- Within T/32 of the neutral point the table lies on the measured line, so the fitted ring has the measured beta and neutral point.
- Elsewhere it follows the measured steps of the sweep and the walk, read around the period, so the flat stretch and the steep rise of the transistor ring's response carry over to the start transient.
- The table's centre is placed at the measured neutral point after the stage-1 crossing. No round of pump-off runs corrects it, because the deck's pulse generator, replica and divider delay are those of the whole core.
- The tracking pairs lag the phase by atan(ωτ) at τ = 10 ps, and the place is read back by that angle.

A sine pull (pull/2 sin(2(φ − φ_n)) during the pulse) served before. Its slope at the neutral point and its start transient could not both match the transistor ring's, whose step at tt stays near −17 ps from 140 to 20 ps before the crossing and then rises steeply. It was fitted in rounds of pump-off injected runs to a secant beta that read 0.270, 0.168 and 0.388 at tt, ss and ff where the pulse bench's slope read 0.215, 0.183 and 0.291.

## Why the blocks look as they do

- The first deck kept the ring's state at 800 MHz and counted ring periods with XSPICE flip-flops. Trapezoidal integration slows an 800 MHz oscillator by 0.02 % at a 10 ps step (4 ps a reference cycle), and the bridges place edges only to a time step. The state now turns at 50 MHz, so that error is 256 times smaller, and fb takes its edge from the state.
- divn reads the ring's state through global nodes (ring_c1, ring_s1, ring_c16, ring_s16), so the fitted ring, div2 and divn must always be swapped together.
- Sharp outbuf edges on ideal sources set the step: with 4 ps edges on four clocks the deck took 150 time points a nanosecond and cost about as much as the whole core. Soft stateless clocks cut that to 27 points a nanosecond at a 40 ps step.
- At a 40 ps step the pull missed the edges of the 270 ps pulse. The same parameters gave beta 0.093 and a settled error of 196 ps where a 20 ps step gave 0.271 and 33.6 ps, and the rounds did not converge. At 20 ps two rounds 0.018 rad apart read settled errors 0.2 ps apart in the wrong direction, so the pulse edges still set a scatter of a few ps. A 10 ps lag on a 10 pF capacitor after the switch, whose charge error forces short steps on the pulse edges, did not save the 40 ps step (beta 0.145 and a settled error of 119 ps from the parameters that gave 0.282 and 33 ps at 20 ps before the lag).
- The 20 ps step is no better in the end. From the same parameters the pump-off injected run read beta 0.291 and a settled error of 39.4 ps at 20 ps, and 0.243 and 55.1 ps at 10 ps, and at 20 ps the fit rounds scattered by 8 ps and 0.05 in beta for steps that should have moved them by 1 ps. The fitted blocks hold their own timing at 40 ps (see the free runs below), so the transistor pulse generator is the likely cause, as it was in the whole core at 25 ps. A tighter charge tolerance (chgtol 1e-16) at 20 ps, which refines the step on every transistor edge, read 0.270 and 42.0 ps from the same parameters, still 13 ps from the 10 ps run. The deck therefore keeps the whole core's 10 ps step wherever the transistor blocks switch (see Time step).
- Frequency and delay hardly depend on the step: the deck's free run read 45.87, 45.64 and 45.55 ps a cycle of drift and 852.9, 852.7 and 853.3 ps of divider delay at 40, 20 and 10 ps.
- At half the step (5 ps) the pump-off injected run of the fitted tt deck read beta 0.268 and a settled error of 40.7 ps against 0.263 and 41.7 ps at 10 ps, and its cycles moved by at most 1.4 ps (the first comparison) and 1.1 ps after it. That run was the deck of the last fit round rerun by hand with ngspice at tmax 5 ps.

## Time step

The deck runs at a 50 ps maximum step and is held near 10 ps only where the transistor blocks switch. A step governor does this. It is a pair of nodes connected to no block, each a behavioural source of a 14 GHz sine or cosine times a window, loaded by 1 pF. Inside a window ngspice's truncation-error control (default tolerances) holds every step at 9 to 11 ps, and outside the windows nothing limits it below 50 ps. There are two windows:

- The reference window opens 0.5 ns before each rising reference edge and stays open for 4 ns, which covers the pulse, the replica, the PFD and both pumps. It is a pulse source, held off during the first-edge search and moved with the reference after it.
- The fb window is read from the fitted ring's state. It opens 0.5 ns before the stage-1 crossing that starts fb and closes 0.5 ns after fb, so it also governs the held-off search and the free run.

What we met on the way:

- One sine alone let 50 ps steps through near its zeros, and the pump-off injected run read beta 0.275 and a settled error of 42.8 ps. Two phases in quadrature closed those gaps.
- An ungoverned search read the first fb edge 18 ps late. The start moved with it and the settled error came out 6 ps high. A fb window of ±1 ns about fb still left the divider line's input edge coarse, because the lossless line delays the samples it is given, and the error was 2.6 ps high. The window now opens before the crossing.
- Tight tolerances (reltol 1e-4, trtol 1) at a 50 ps maximum step and without the governor gave no saving (101 points a ns), because the soft 800 MHz clocks on their wire capacitors then hold the step near 10 ps.
- The trapezoidal error of the ring's state, (ωh)²/12 of its frequency, grows to about 0.4 ps a reference cycle at 50 ps. The free run corrects f_zero for it. A longer step outside the windows would leave more of it to that correction, and the windows already hold most of the points.

From the same parameters, those of the last fit round of the 10 ps settling run with fb through the kit buffer (design note on the fitted divider's fb drive), the governed deck read:

| Run | 10 ps deck | Governed deck |
|---|---|---|
| free run, drift a cycle and divider delay | 45.59 ps, 989.6 ps | 46.05 ps, 989.8 ps |
| pump-off injected run, beta and settled error | 0.285, 39.3 ps | 0.284, 40.6 ps |
| settling run, 60 cycles: lock_error_ps | 4.93 | 5.08 |
| final error | −3.91 ps | −3.96 ps |
| settle_cycle | 22 | 20 |
| residual_drift_ps | 0.067 | 0.063 |

The governed runs were made by a script outside the repository on the tool's tt header and netlist, with the presets of the tt settling run below, on the working tree of commit d323a3d. Both free runs start from the first parameters.

## Cost

At the 10 ps step, with injection and pumps off and the start and expansion left out (difference of 15 ns and 35 ns runs, ngspice `rusage all`), the fitted deck cost 22.5 ms a time point against 42.7 ms for the whole core, and 17 to 18 s of netlist expansion against 42 to 45 s. Its 609 transistors (pulsegen 207, cp_int 147, PFD 100, cp_prop 86, drift 38, bias 27, and the drift clock's inverter) set that cost, so the time step is what is left to cut.

The 10 ps deck runs at 101 time points a ns throughout. The governed deck takes 43 in the injected and settling runs, 33 in the free run and in the held-off search. CPU a time point is about the same in both decks (21 to 23 ms on the loaded machine of these runs, 12 ms on the quieter one of the 10 ps settling run), so we compare time points. The 10 ps figures are those of that run.

| Part at tt | 10 ps deck (points) | Governed deck (points) |
|---|---|---|
| free run, 127 ns | 12807 | 4212 |
| pump-off injected run, 50 ns search and 145 ns | 19649 | 7886 |
| fit rounds | 5 | 3 |
| whole fit | 111052 | 27870 |
| settling run, 60 cycles and the search | 128820 | 54446 |
| settling step | 239872 | 82316 |

The settling step therefore takes about a third of its former CPU, about 23 of its 67 minutes at the speed of the loop bench's tt run. `settling_run` itself, called at tt by the same script with the presets below on the working tree of commit 83d907e, fitted in three rounds and settled: lock_error_ps 5.13, final error −4.08 ps, settle_cycle 21, residual drift 0.073 ps a cycle after 60 cycles. It took 10.1 CPU minutes of fit and 15.8 of run (18.0 ms a time point), against 24.4 and 25.2 for the 10 ps deck on a quieter machine. The fewer rounds come from the joint correction of pull and neutral angle and its better first pull. The settling run still takes 60 cycles at tt, because its record first meets the settled criterion at 55 (residual drift 0.116 ps a cycle at 50). ngspice can extend a run in batch mode without a restart (`stop when`, then `delete all` and `resume`), but the judgement would then have to be made in the control script, and at tt it would save no cycles.

## Settling run at tt

The presets came from the loop bench's own functions at tt (band 3, vi_free 1.1045 V, f_free 801.29 MHz, K_V 427.8 MHz/V on vi and 426.1 MHz/V on vp, beta 0.270 and settled error 40.7 ps at code 8, divider delay 893.3 ps, vr 0.9587 V, replica 1760.7 ps, calibrated code 6, vi preset 1.1014 V), read by a script outside the tree that then called `settling_run` with a 150 ps start error and at most 40 cycles, at the 10 ps step (commit f818c8e at a step scale of 0.5, which is the deck of commit b67130f). The fit started from pull 1.628 and neutral −0.135 rad, taken from earlier trial rounds, and met its tolerances in the third round.

| Figure | Value |
|---|---|
| fit rounds (pull, neutral rad, beta, settled error ps) | 1.628, −0.135, 0.243, 55.1; 1.628, −0.063, 0.260, 36.2; 1.701, −0.080, 0.263, 41.7 |
| first comparison | 77.4 ps against the 150 ps placed by the held-off search |
| lock_error_ps | 26.51 |
| residual_drift_ps | 0.371 |
| settle_cycle | 22 (within 5 ps of the mean of the last 16 cycles) |
| final error | 24.1 ps, still rising |
| settled | no, after 40 cycles |
| vi and vp at the end | 1.10060 V and 1.07118 V |
| CPU | 16.5 min of fit, 30.8 min of run (46.2 s a reference cycle, 22.1 ms a time point over 83485 points) |

The run is not settled, so 26.5 ps is not the loop's figure. The error fell to 6.8 ps at cycle 8 and then rose by 0.4 to 1 ps a cycle. vi rose by 0.36 mV while fb was 60 to 90 ps late and then fell steadily, 0.83 mV below the preset by cycle 40, while fb was 7 to 26 ps late. The integral path therefore comes to rest with fb well over 26 ps late in this deck, where the sensor deck puts the pump's zero at −2.6 ps. We have not found out whether the whole core does the same (its 32-cycle runs also drifted by 0.3 to 0.6 ps a cycle at their end) or whether the fitted deck moves the pump's zero, for instance through fb's edge or the vp ripple seen by the fitted ring. That must be settled before the settling run's figures are used. ss and ff were not run.

The cause was the fitted divider's output. It drove fb from a behavioural source, whose sharper edge moved the integral pump's zero to +31.6 ps. Driven through the transistor divider's kit buffer, the same run settles at −3.9 ps (design note on the fitted divider's fb drive).
