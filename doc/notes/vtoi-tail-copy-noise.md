# vtoi: the vp tail copy is as noisy as the ring

The vp pair's tail is an unfiltered copy of I_v, and the plan asks that its noise stay under a tenth of the ring's own. It does not. At tt, with the ring in the 800 MHz band at the low end of the window (K_V on vi 505 MHz/V), the copy's devices give about −107 dBc/Hz at 1 MHz in the free-running ring, against −109 dBc/Hz from the ring's own devices. Over the ratios and both window ends the copy lies between −106.9 and −111.1 dBc/Hz, so it is 0.6 to 1.6 times the ring's own noise, where a tenth would need about −119 dBc/Hz.

| Copy device, referred to vi (nV/√Hz) | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| NMOS mirror (xnptaildiode, xnptail, 20/4 µm) | 16.0 | 11.5 | 11.0 |
| PMOS copy on vbp (xpcopy, 3.1/0.5 µm) | 10.8 | 5.0 | 3.6 |
| Copy in all | 19.3 | 12.6 | 11.6 |
| Whole V-to-I and bias | 124 | 65.6 | 57.6 |

A tenth of the ring's own would need about 3.1 nV/√Hz at 1 MHz. The copy's current is fixed by the gain it must give on vp, about a tenth of I_v, and a weak-inversion pair already has the highest gm per unit of tail current. Every copy device therefore carries noise in proportion to that current, at the gm per current of its own bias. xpcopy alone gives 5.0 nV/√Hz, because it mirrors the vbp diode at the diode's own density, and the diode's noise is itself about 18 dB above the ring's. The NMOS mirror was lengthened to 20/4 µm, which took the copy from 31 to 12.6 nV/√Hz at 1 MHz together with the doubled current.

In the jitter estimate the copy gives 0.93 ps injected and 1.68 ps fallback at tt (N 16, low end), against 0.75 and 1.32 ps from the ring, and the model's rows are met with it (5.349 and 9.643 ps). Reaching a tenth would need the copy's devices degenerated, or a copy filtered above the loop's settling but below 1 MHz. A filter there would still follow vi within a few microseconds after band search, which is what the plan asks of the copy, but it has not been tried.

Runs: a private copy of the jitter bench that adds `noise v(vbp) vin dec 10 1e3 1e8 1` with every device's contribution on the model bench's control-noise deck, through `signoff sim` at tt, commit 3d8bc27. The ring's L(f) is the model bench's own estimate from the ISF and the ring's device noise.
