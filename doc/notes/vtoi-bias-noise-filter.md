# vtoi: bias noise reached the ring through the tail gates

This change was withdrawn and is not in the tree. The loop bench of the time read 16.0 ps at tt and 30.5 ps at ss with it, figures that we now know were the undershoot while the start error was removed rather than a settled error, so it could not be judged and was held back. The figures below are those of the withdrawn candidate. The tree's V-to-I still has the fixed-tail vp pair and no tail-gate filter (CI run of commit f26f47e: fallback bandwidth 3.47, 5.60 and 4.76 MHz, jitter estimates 22.6, 34.1 and 20.0 ps injected and 47.6, 64.8 and 38.1 ps fallback at tt, ss and ff).

The jitter estimates of the model bench were 22.6, 38.6 and 21.7 ps injected and 47.6, 75.1 and 43.5 ps fallback at tt, ss and ff, against 9 and 14 ps. Almost all of it came from the bias core that sets I_0 (the amplifier pair, xpcore2 and the PTAT resistor) and from the V-to-I's own diode. Their noise sets the tails' gate voltage, and the tail currents reach the ring about 200 times larger.

I_0 is not a tuning input, so its gate line can be filtered hard. The tails and the new fixed sink now take their gate through a 2 MOhm high-resistance poly resistor, with a 10 pF MIM capacitor beside about 9 pF of tail gate. The corner lies near 4 kHz, below the 10 kHz start of the jitter band. The resistor carries no DC current, so the tail currents do not move. Note that the 40 us time constant adds to the bias settling time at power-up, about 0.3 ms to 0.1%, which the start-up sequence must allow before band search.

The vp pair is not on the filtered line. Its tail is a copy of I_v, so its tail noise is a small share of the ring current's own. Its inputs are kept at 40/0.5 um because a longer device loaded the proportional filter and cost phase margin.

## Results

| Corner | Injected (ps rms) | Fallback (ps rms) |
|---|---|---|
| tt | 6.24 | 13.18 |
| ss | 10.32 | 17.13 |
| ff | 5.72 | 11.37 |

The worst case at ss is N 16, band 4, low end of the window, where the model reads K_V on vi of 862 MHz/V because vbp has not settled (see the note "vtoi: K_V on vp did not follow the ring current"). With 40 ns gain segments the ss estimates are 6.43 ps injected and 15.57 ps fallback, so the fallback estimate at ss is still over 14 ps with a settled gain. The bias block itself is unchanged.

Runs: `signoff sim signoff/siclo.toml model --corner CORNER` for tt, ss and ff on the working tree on top of f26f47e. The split by source (`make jitter`) was not run.

## Status
The change is not in the tree. With it the loop bench read lock_error_ps 16.01 at tt and 30.54 at ss against 25 (`signoff sim signoff/siclo.toml loop --corner CORNER`, working tree on top of f26f47e), so circuits/vtoi.spice stays as committed. The change is kept as a patch in the design note on the V-to-I's gain on vp, together with the gain change.
