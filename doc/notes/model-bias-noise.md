# Model: bias reference noise sets the jitter estimate

The first jitter estimates of the model bench read 24.5 ps injected and 54.1 ps fallback at tt, against 9 ps and 14 ps. The ring itself is not the cause. From its ISF and the .noise of its devices at 16 points of the cycle, the free-running ring reaches about −109 dBc/Hz at 1 MHz, better than the −95 dBc/Hz the plan asks for.

The V-to-I path is the cause. Referred to vi, the noise of bias, V-to-I and band mirror is about 0.7 µV/√Hz at 1 MHz and 1.4 µV/√Hz at 10 kHz. With K_V near 500 MHz/V that is about 350 Hz/√Hz of frequency noise, some 80 times what the mirror's own thermal noise would give. The noise summary of that .noise run puts the bias block's amplifier input pair (xnampa, xnampb), its core PMOS (xpcore2), the PTAT resistor and the V-to-I's diode (xndiode) at the top. The bias block's reference current is mirrored up about 200 times into the ring, so its relative noise reaches the ring's frequency unchanged.

Inside the fallback loop's bandwidth this noise is suppressed like the ring's own, but from 2 to 25 MHz it is not, and it dominates both estimates. We expect the fix to lie in the bias and V-to-I blocks: a low-pass filter on the mirror gate that carries I_0 from bias into the V-to-I (well below 2 MHz, since I_0 is not a tuning input), and larger devices or more degeneration in the bias amplifier. Neither has been tried yet.

By source, `make jitter MODE=fallback CORNER=tt` gives at N 16 and the low end of the window:

| Source | Fallback estimate (ps rms) |
|---|---|
| Ring (ISF and device noise) | 1.0 |
| Bias, V-to-I and band mirror | 52.5 |
| R_P and proportional pump | 4.0 |
| Total | 52.6 |

The figures come from `signoff sim signoff/siclo.toml model --corner tt` and `make jitter MODE=fallback CORNER=tt` on the working tree on top of 0fe5a1a.
