# Model bench CPU

The model bench must run within its share of 5 CPU minutes a corner. It took 16.2, 16.2 and 17.4 minutes at tt, ss and ff before these attempts and 12.1, 13.1 and 14.4 after them. The design note on the CPU of the ring deck gives the stages and the figures. Every change had to keep each printed figure within 1 % (0.5 degree for phase margins, 0.01 for beta, 0.3 cycles for the slow mode).

| Change | Result | Kept |
|---|---|---|
| Clock loads as 7.4 fF instead of two clkbuf_16 cells | bands, gain and kick runs 50 to 70 % cheaper at tt, every figure within 0.35 % | yes |
| Each band its own 12 ns run from its operating point, read after 4 ns | bands run 26 s instead of 31 s with the new loads, but gamma_dc -1.9 % and gamma_rms -2.1 % at tt | withdrawn |
| 16 kicks instead of 32, read offline as every other kick of the 32-kick runs | gamma_dc -2.1 % at ss (even kicks) and -1.0 % at ff (odd kicks) | no |
| Gain runs of 12 ns read over their last 6 ns, read offline from the 14 ns runs | K_V within 0.09 % at tt, but at ss and ff one half of the read window holds no whole ring period | no |
| Sweep of 8 pulses instead of 9, read offline from the 9-pulse sweep | at tt the ninth pulse (-101 ps) is the one that brackets the rising zero, and without it the walk would start from -45.6 ps instead of -20.1 ps | no |

Runs. The kept change and the baseline: `signoff sim signoff/siclo.toml model --corner CORNER --out build/NAME` for tt, ss and ff on clean exports of commits a577827 (before) and f7305f3 (after). The withdrawn band runs: the same command at tt on a working tree on top of a577827 with the new loads and one run per band. The offline readings used the waveforms of the runs on a577827 at each corner.
