# Transistor run with a reference step, and the model started from its state

The loop and fallback benches end with a run of the whole core on transistors from a given state. vi and vp are set by .ic, the codes come from tie cells, and the reference is placed against the first fb edge of a held-off run, as every core session does, so that fb meets ref_pfd at the wanted error at the first comparison. The reference stays unmoved for four cycles and every edge from the fifth on comes 50 ps late.

## Moving the reference

ngspice can alter a pulse source between runs but not its period from one edge on, and a pwl would need every edge time written out from the held-off run's placement. The reference is therefore built from three sources in series, used only in the transistor run:

| Source | Waveform | Role |
|---|---|---|
| vref | pulse, 100 ps edges | the placed reference, as in every other core session |
| vstep_rise | trapezoid of vdd/2, 50 ps ramps and 50 ps flat, once a period, subtracted | moves each rising edge 50 ps later |
| vstep_fall | the same trapezoid half a period later, added | moves each falling edge 50 ps later |
| vprime | one 0.8 ns pulse at 0.3 ns, before the search | primes the replica's trim node, and falls before ref_pfd can rise (design note on the first reference edge of a transistor run) |

Two equal ramps 50 ps apart differ by exactly such a trapezoid, so the sum keeps straight 100 ps edges and still reaches the core through the 50 Ω of rref. Both step sources start at the held-off run's reference delay plus four periods, which the control block works out from the same variable that places vref. The run's end is set the same way, three nanoseconds after the reference edge that follows the sixteenth comparison. The bench reads the reference source's rising edges back and fails unless the fourth period is 50 ps long and every other is one reference period, within 1 ps.

## Counting ring periods

count_errors counts the clk0 rising edges in every fb period of the run. Each fb edge is taken back to the clk0 edge that made it by the mean lag of fb after clk0 over the run (a circular mean, so a lag near a whole ring period is not split), and the count runs between points half a ring period before those edges. A clk0 edge then never lies on a boundary, and a few ps of jitter of the lag can't turn a correct count of 16 into 15 or 17.

## Starting the model

The model starts at the comparison where the reference moves, from the transistor run's own state there. The first comparison of the run is disturbed (42 ps off the settled error at tt at commit 689dbe0) and is not used. The three unmoved comparisons after it give the run's error and its frequency offset. Under injection the pulses hold the phase, so the slope of those errors is not the offset: with fb drifting 5 ps a cycle and β = 0.25, two cycles from rest read 2.8 ps a cycle, and the loop heads for 15 ps. We therefore fit a start error and a fractional frequency step of the ring through the model's own cycle map (siclo.model.fit_rest), started from vi and vp's residual read before the second comparison. The fitted map, run on with the reference unmoved, gives the error that the step's comparison would have read, and the model restarts there with vi and vp's residual read before that comparison and the fitted frequency step.

- vi is taken against the vi that the run started from, and vp's residual is vp less vmid less vp's rest in the pump deck.
- The 50 ps are taken out of the ring's lead, and the model runs on without being reset to a transistor error.
- The parameters are the corner's measured values at the operating point: both pump currents (boost included), R_P, C_P and C_I, K_V on vi and on vp, and β from the pump-off injected run.
- The model also runs from the same start with the reference unmoved. That baseline is what the first cycle's correction and the effective β are read against.

The bench prints the fitted figures (model_start_error_ps, rest_drift_ps as fb's drift a cycle, late positive, and rest_fit_misfit_ps, the fit's rms miss over the three comparisons).

| Figure | Definition |
|---|---|
| step_error_pct | 100 × the largest absolute difference e_transistor(k) − e_model(k), over 50 ps, at every comparison from the step on |
| first_correction_pct, model_first_correction_pct | share of the 50 ps removed one reference cycle after the step's comparison, against the unmoved baseline at that comparison |
| effective_beta, model_effective_beta (loop bench) | 1 − r, where r is the least-squares ratio that carries each deviation from the baseline to the next, from −50 ps at the step over the four comparisons after it |

The step is the scale of the response. The first comparison after the step moves with the rest error and the first pulse (25 to 75 ps), so a figure divided by it once read 443 %. The effective β lumps the pulses and the pumps' first kicks, so it is read beside the model's, fitted the same way, and not only beside the bench's β.

## Held-off search

The search for the first fb edge used to run a fixed 50 ns. It now pauses with ngspice's `stop when` at fb low, at its first rise, at fb low again and at its second rise, and then runs 2.5 ns further so that the clk0 edge that closes the count is in the record. The count between the two edges is checked as before. A `resume` after a run that has reached its end starts the run again, so each one only runs while the last time point is short of the 50 ns limit. A search that reaches the limit without a second fb edge fails with "no second fb edge". Tests drive the search with pulse sources standing in for fb and clk0, with fb starting low and high, without a second edge and with a short count.

## A bench fault met on the way

The first runs at tt, ss and ff stopped at once (`signoff sim signoff/siclo.toml loop --corner tt --out build/loop-tt`, commit 70fa9b2). The loop bench looked for the settling module by importing it and catching ModuleNotFoundError, but `from siclo import settling` raises a plain ImportError when the package has no such module. The bench now asks importlib for the module's spec, and without the module it prints the preset and transistor figures and exits non-zero.
