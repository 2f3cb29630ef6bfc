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

## Second round

The bench took 8.24 CPU minutes at tt on commit a3b708b (1.37 for bands, gains and pumps, 4.83 for trim, alignment and walk, 1.94 for the ISF and noise, 0.09 for the model and the lock sequence), and 13.75 at ss on a machine that ran eight simulations at a time. In this round a change had to leave every printed figure the same in its last digit at tt, and it was then checked at ss.

| Change | Result | Kept |
|---|---|---|
| Alignment sweep on the walk's deck, with divn replaced by its 20 fF clock load and the divider's slips left unread | The sweep deck took 71 s instead of 110 s of CPU at tt, the two decks run one after the other on the same loaded machine. At tt jitter_inject_ps went from 27.663 to 27.661 and slow_mode_cycles from 18.33 to 18.34, and every other figure was unchanged. At ss the sweep read the ring at 804.0 instead of 804.3 MHz and its rising zero at -8.6 instead of -19.9 ps, so neutral_offset_ps went from -8.3 to -8.8, beta from 0.183 to 0.184, jitter_inject_ps from 32.357 to 32.247, slow_mode_cycles from 22.13 to 22.29 and boost_needed from 6.95 to 7.01 | withdrawn |
| Ring noise at the six decade points from 10 kHz to 1 GHz instead of 71 points per bias point. The split into white and flicker noise reads only 10 kHz and 1 GHz, so the figures cannot change | The ring noise deck took 6.8 s instead of 7.1 s of CPU, because its cost is the start of ngspice and the 16 operating points | no, not worth a change to the ISF bench |

Runs. Baseline: `signoff sim signoff/siclo.toml model --corner tt --out build/base-tt` on the working tree at a3b708b, and the same command with `--corner ss` on a clean export of a3b708b. Sweep on the walk's deck: the same command at tt on commit b81e6e8. At ss the bench of commit 6aee490 was run again on the stored outputs of the ss baseline, with only the sweep and walk decks simulated anew and every other deck checked to be the same text as in the baseline. Ring noise points: the ring noise deck of the tt baseline, run by ngspice as written and with the points changed.

The bench as left by this round runs the same decks as a3b708b and only adds its CPU by step as a note. At tt (`signoff sim signoff/siclo.toml model --corner tt --out build/final-tt` on commit 4a692cf) every figure and note read as in the baseline, and at ss its decks were the same text as the baseline's. That tt run took 13.24 CPU minutes on a machine with a load of 4 to 8, against 8.24 for the same decks on a quiet one. By step it printed bands 0.98, gains 1.00, pumps 0.20, trim 0.70, alignment 7.36, kicks 2.78, ring noise 0.05, control noise 0.05 and model and lock sequence 0.10 minutes.
