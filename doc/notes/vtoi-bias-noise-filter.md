# vtoi: bias noise reached the ring through the tail gates

The V-to-I's tails took their gate straight from the 10 µA reference of the bias core, and the band mirror multiplies that current about 160 times into the ring. The relative noise of the bias core (its amplifier pair, xpcore2 and the PTAT resistor) and of the V-to-I's own diode therefore reached the ring's frequency unchanged. The model bench read 26.9 ps injected and 47.2 ps fallback at tt on commit 0c3a26d, against 9 and 14 ps.

I_0 is not a tuning input, so its gate line is filtered hard. The vi tails and the fixed sink take their gate through a 2 MOhm high-resistance poly resistor, and their own gates, about 19 pF, hold the line. The corner lies near 4 kHz, below the 10 kHz start of the jitter band. The resistor carries no DC current, so the tail currents do not move (14 µV across it at ss, from leakage). A 10 pF MIM capacitor beside the gates was tried and removed, because the bias must charge the whole line at power-on (note "vtoi: start-up with the tail-gate filter").

The filter's time constant is about 40 µs, far longer than the 16 settle cycles before band search. An NMOS switch on vi_rst (xnbypass, 2/0.15 µm) shorts the resistor while the logic holds vi_rst high, through reset and band search, so the tail gates follow the bias with a time constant of a few tens of nanoseconds there. vi_rst falls at the first fallback state, and the filter then holds the settled voltage.

The vp pair is not on the filtered line. Its tail is a copy of I_v (see the note "vtoi: K_V on vp did not follow the ring current").

## Results

| Corner | Injected (ps rms) | Fallback (ps rms) |
|---|---|---|
| tt | 5.292 | 9.576 |
| ss | 5.643 | 10.443 |
| ff | 4.224 | 8.890 |

Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, commit 93ae533. With the MIM capacitor still in (commit 3d8bc27) the same runs read 5.349, 5.749 and 4.225 ps injected and 9.643, 10.574 and 8.928 ps fallback. The first version of the filter, with the V-to-I at its old current, read 7.585, 7.941 and 6.462 ps injected and 13.036, 14.337 and 12.013 ps fallback at commit 3315908, so the fallback row was missed at ss. The note "vtoi: tail sink noise after the bias filter" gives the cause and the fix.

## Status

The filter and its bypass are in circuits/vtoi.spice from commit 3315908, at twice the current from commit 3d8bc27 and without its MIM capacitor from commit 93ae533. Start-up with the filter is recorded in the note "vtoi: start-up with the tail-gate filter". By source at tt, `make jitter MODE=inject CORNER=tt` and `make jitter MODE=fallback CORNER=tt` (commit d368d7c, whose circuits are those of 3d8bc27) give at the worst point, N 12 and the low end of the window:

| Source | Injected (ps rms) | Fallback (ps rms) |
|---|---|---|
| Ring | 0.748 | 1.290 |
| Band mirror | 0.935 | 1.715 |
| Bias and V-to-I | 4.932 | 8.895 |
| R_P and proportional pump | 1.689 | 3.172 |
| Total | 5.349 | 9.685 |

Inside bias and V-to-I the V-to-I's tail sinks lead, then its vbp diode, then the bias (mostly vmid's divider), the filter resistor and the vp tail copy (notes "vtoi: tail sink noise after the bias filter" and "vtoi: the vp tail copy is as noisy as the ring").
