# Transistor run with a reference step, and the model started from its state

The loop and fallback benches end with a run of the whole core on transistors from a given state. vi and vp are set by .ic, the codes come from tie cells, and the reference is placed against the first fb edge of a held-off run, as every core session does, so that fb meets ref_pfd at the wanted error at the first comparison. The reference stays unmoved for two cycles and every edge from the third on comes 50 ps late.

## Moving the reference

ngspice can alter a pulse source between runs but not its period from one edge on, and a pwl would need every edge time written out from the held-off run's placement. The reference is therefore built from three sources in series, used only in the transistor run:

| Source | Waveform | Role |
|---|---|---|
| vref | pulse, 100 ps edges | the placed reference, as in every other core session |
| vstep_rise | trapezoid of vdd/2, 50 ps ramps and 50 ps flat, once a period, subtracted | moves each rising edge 50 ps later |
| vstep_fall | the same trapezoid half a period later, added | moves each falling edge 50 ps later |
| vprime | one 0.8 ns pulse at 0.3 ns, before the search | primes the replica's trim node, and falls before ref_pfd can rise (design note on the first reference edge of a transistor run) |

Two equal ramps 50 ps apart differ by exactly such a trapezoid, so the sum keeps straight 100 ps edges and still reaches the core through the 50 Ω of rref. Both step sources start at the held-off run's reference delay plus two periods, which the control block works out from the same variable that places vref. The run's end is set the same way, three nanoseconds after the reference edge that follows the sixteenth comparison. The bench reads the reference source's rising edges back and fails unless the second period is 50 ps long and every other is one reference period, within 1 ps.

## Counting ring periods

count_errors counts the clk0 rising edges in every fb period of the run. Each fb edge is taken back to the clk0 edge that made it by the mean lag of fb after clk0 over the run (a circular mean, so a lag near a whole ring period is not split), and the count runs between points half a ring period before those edges. A clk0 edge then never lies on a boundary, and a few ps of jitter of the lag can't turn a correct count of 16 into 15 or 17.

## Starting the model

The model starts at the comparison where the reference moves, from the transistor run's own state there. Its phase error is the last unmoved comparison's, vi is the run's vi just before that comparison less the vi the run started from (which is its equilibrium), and vp's residual is vp less vmid less vp's rest in the pump deck. The 50 ps are then taken out of the ring's lead, and the model runs on from there without being reset to a transistor error. Its parameters are the corner's measured values at the operating point: both pump currents (boost included), R_P, C_P and C_I from the kit's models of the netlist's capacitors, K_V on vi and K_V on vp separately, and β from the pump-off injected run.

## A bench fault met on the way

The first runs at tt, ss and ff stopped at once (`signoff sim signoff/siclo.toml loop --corner tt --out build/loop-tt`, commit 70fa9b2). The loop bench looked for the settling module by importing it and catching ModuleNotFoundError, but `from siclo import settling` raises a plain ImportError when the package has no such module. The bench now asks importlib for the module's spec, and without the module it prints the preset and transistor figures and exits non-zero.
