# Fitted settling deck of the loop bench

The settling run (siclo/settling.py) runs the loop on the whole core's netlist with the ring, V-to-I, outbufs, div2 and divn swapped for behavioural blocks fitted at the corner (benches/behavioural/fitted_*.spice). Bias, pulsegen, PFD, both pumps and the drift sensor stay on transistors, and so does the reference path. The codes come from tie cells and the reference is placed against the first fb edge of a held-off run, as in the whole core.

## What is fitted from what

| Block | Model | Fitted from |
|---|---|---|
| vtoi | vbp carries the ring frequency, f_zero + K_vi (vi − vi_free) + K_vp (vp − vmid), with the input pair's gate load | the whole core's free-run frequency at vi_free, both gains of the oscillator deck, then f_zero corrected by the deck's own free run |
| ring | quadrature state at 1/16 of the ring frequency, stage phase 16 times its angle, stage-1 pull during the pulse, vr held at the whole core's level | beta and settled error of the whole core's pump-off injected run, vr of its free run |
| outbuf | stateless soft comparator | none |
| div2, divn | fb from a window one ring period wide on the ring's state, a lossless line, then the kit buffer of the transistor divn | divider delay of the whole core's free run, corrected by the deck's own free run |

The V-to-I is swapped as well, because the ring's frequency is fitted on vi and vp directly. A transistor V-to-I in front of a behavioural ring would count its gain twice, and with an unloaded vbp its output would sit at a rail. Its input capacitance and the load on its bias line are kept.

The pulse turns the stage phase toward a neutral point at the rate pull/2 sin(2(φ − φ_n)), so that both crossings of stage 1 attract as they do with the switch between p1 and n1. The pull and the neutral angle are corrected in rounds until the deck's own pump-off injected run, at the same code and from the same 100 ps early start as the whole core's, gives beta within 0.02 and the settled error within 2 ps. A neutral angle later by one radian should put fb earlier by a radian of the target period. The 5-cycle fit extrapolates over a response that is far from linear 100 ps away from the neutral point, so from the second round on we take the neutral angle from the secant of the last two rounds, unless that secant is of the wrong sign or more than four times off. The pull is corrected only once the settled error is within 10 ps of its target, because beta read farther away comes out low.

## Why the blocks look as they do

- The first deck kept the ring's state at 800 MHz and counted ring periods with XSPICE flip-flops. Trapezoidal integration slows an 800 MHz oscillator by 0.02 % at a 10 ps step (4 ps a reference cycle), and the bridges place edges only to a time step. The state now turns at 50 MHz, so that error is 256 times smaller, and fb takes its edge from the state.
- divn reads the ring's state through global nodes (ring_c1, ring_s1, ring_c16, ring_s16), so the fitted ring, div2 and divn must always be swapped together.
- Sharp outbuf edges on ideal sources set the step: with 4 ps edges on four clocks the deck took 150 time points a nanosecond and cost about as much as the whole core. Soft stateless clocks cut that to 27 points a nanosecond at a 40 ps step.
- At a 40 ps step the pull missed the edges of the 270 ps pulse. The same parameters gave beta 0.093 and a settled error of 196 ps where a 20 ps step gave 0.271 and 33.6 ps, and the rounds did not converge. At 20 ps two rounds 0.018 rad apart read settled errors 0.2 ps apart in the wrong direction, so the pulse edges still set a scatter of a few ps. The switch's turn-on now passes through a 10 ps lag on a 10 pF capacitor, whose charge error forces short steps on the pulse edges. That did not save the 40 ps step (beta 0.145 and a settled error of 119 ps from the parameters that gave 0.282 and 33 ps at 20 ps before the lag).
- The 20 ps step is no better in the end. From the same parameters the pump-off injected run read beta 0.291 and a settled error of 39.4 ps at 20 ps, and 0.243 and 55.1 ps at 10 ps, and at 20 ps the fit rounds scattered by 8 ps and 0.05 in beta for steps that should have moved them by 1 ps. The fitted blocks hold their own timing at 40 ps (see the free runs below), so the transistor pulse generator is the likely cause, as it was in the whole core at 25 ps. A tighter charge tolerance (chgtol 1e-16) at 20 ps, which refines the step on every transistor edge, read 0.270 and 42.0 ps from the same parameters, still 13 ps from the 10 ps run. The deck therefore runs at the whole core's 10 ps step.
- Frequency and delay hardly depend on the step: the deck's free run read 45.87, 45.64 and 45.55 ps a cycle of drift and 852.9, 852.7 and 853.3 ps of divider delay at 40, 20 and 10 ps.
- At half the step (5 ps) the pump-off injected run of the fitted tt deck read beta 0.268 and a settled error of 40.7 ps against 0.263 and 41.7 ps at 10 ps, and its cycles moved by at most 1.4 ps (the first comparison) and 1.1 ps after it. That run was the deck of the last fit round rerun by hand with ngspice at tmax 5 ps.

## Cost

We compared the two decks at the 10 ps step with injection and pumps off, from the same start, by the difference between 15 ns and 35 ns runs (ngspice `rusage all`), so that netlist expansion and the start are left out. Both ran on the same machine in the same hour, which ran the whole core about three times slower than the 26 s a reference cycle of the architecture's CPU table.

| Deck | Expansion (s) | Time points a ns | CPU a time point (ms) | CPU a reference cycle (s) |
|---|---|---|---|---|
| whole core | 42 to 45 | 101 | 42.7 | 86.0 |
| fitted settling deck | 17 to 18 | 101 | 22.5 | 45.4 |

The fitted deck is therefore only 1.9 times cheaper a reference cycle, not the five times that the CPU table assumes. Its 609 transistors (pulsegen 207, cp_int 147, PFD 100, cp_prop 86, drift 38, bias 27, and the drift clock's inverter) cost 22 ms a time point, and the step stays at 10 ps for the pulse generator's sake, so 60 cycles take about 14 minutes in the table's units against the 4 minutes budgeted. A coarser step needs a pulse generator that holds its timing at 20 to 40 ps, or the pulse generator fitted as well.

The fit itself costs one free run (127 ns) and two to four pump-off injected runs (50 ns search and 145 ns each), about 8 to 20 minutes at the machine speed above.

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
