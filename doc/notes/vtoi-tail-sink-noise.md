# vtoi: tail sink noise after the bias filter

With the tail-gate filter and the vp pair on a copy of I_v, at the V-to-I's old current (I_v of 90 µA at vmid, commit 3315908), the model bench read a fallback jitter estimate of 14.337 ps at ss against 14 ps. tt and ff were met at 13.036 and 12.013 ps.

Once the bias noise is filtered, the V-to-I's own devices set the estimate. We split the V-to-I's noise at vbp by device, referred to vi, at tt (N 16 band, vi = vmid):

| Group | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| Tail sinks (xntailia, xntailib, xnfixed) | 161 | 89 | 73 | 71 |
| vbp diode (xpdiode) | 252 | 95 | 45 | 33 |
| vp tail copy | 188 | 73 | 31 | 19 |
| Bias, mostly vmid's divider | 362 | 34 | 18 | 3 |
| vi pair and its resistor | 20 | 15 | 14 | 14 |
| vp pair | 15 | 12 | 12 | 12 |
| Filter resistor | 1053 | 113 | 11 | 1 |
| Total | 1183 | 192 | 96 | 83 |

Densities in nV/√Hz at vi. The loop suppresses the V-to-I's noise below its bandwidth, so the estimates follow the densities from 1 to 25 MHz, where the tail sinks carry more than half of the power. The sinks run in moderate inversion (W/L = 36 at 45 µA), so their gm per unit of current, and with it their drain noise, is high, and xntailia and xnfixed pass that noise to vbp at almost full weight. Their drain voltage cannot rise to strong inversion, because the vi tail must stay saturated at the bottom of the window at ss.

The fix scales the V-to-I to twice its current and width: sinks, input pairs, the vbp diode and its dump twin, the tail copy, with the degeneration resistor halved (two units in parallel). The band mirror's ratio halves with the diode's width, so the ring's current, the bands and K_V stay where they were. The relative noise of every V-to-I device against I_v falls by a factor 2 in power, for about 0.27 mW more. The NMOS mirror of the tail copy went from 2.5/1 to 20/4 µm at the same time, for lower flicker noise.

| Corner | Injected (ps rms), before / after | Fallback (ps rms), before / after |
|---|---|---|
| tt | 7.585 / 5.349 | 13.036 / 9.643 |
| ss | 7.941 / 5.749 | 14.337 / 10.574 |
| ff | 6.462 / 4.225 | 12.013 / 8.928 |

Runs: `signoff sim signoff/siclo.toml model --corner CORNER`, commit 3315908 (before) and 3d8bc27 (after). The split by device came from a private copy of the jitter bench that adds a .noise run of v(vbp) with every device's contribution (`noise v(vbp) vin dec 10 1e3 1e8 1`) on the model bench's control-noise deck, commit 3315908 at tt.
