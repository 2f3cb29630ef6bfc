# Band mirror's noise missing from the ring's estimate

The ring's device noise comes from .noise at 16 points of its cycle with every ring node and vr held by sources. A source on vr takes the band mirror's drain current, so the mirror's own noise never reached p1, and the control-noise run read only vbp, which carries the bias and V-to-I noise but not the mirror's drain noise. The mirror's noise, the ring's tail, was in neither estimate.

The control-noise deck now runs a third .noise with v(vr) as the output and vi as the input, with per-device contributions. The mirror's devices (its base and unit transistors, and the band switches on the unit gates) are summed and referred to vi by the ratio of the input to the output noise of the same run. Their current and the V-to-I's output both enter vr through the same impedance, so the ratio does not depend on how the ring loads vr at its operating point. The estimate carries the mirror as a source of its own, through K_V on vi.

In a scratch run at tt, band 4 (working tree on top of f1286b5), the mirror's devices gave 15.2 nV/rtHz at 1 MHz referred to vi, about -107 dBc/Hz at 400 MHz/V, close to the ring's own devices. The rest of the ring's devices, held at the unstable point of the .noise run, are not counted from this run, because their noise is in the ISF estimate.

In the model bench the mirror adds 0.88, 1.28 and 0.81 ps to the worst injected estimates at tt, ss and ff, against 0.71, 0.74 and 0.66 ps from the ring's own devices. Runs: `signoff sim signoff/siclo.toml model --corner CORNER --out build/model-CORNER`, commit bf8fd5b at tt and the same bench code on top of 0958ea1 (ss) and 392ed29 (ff).
