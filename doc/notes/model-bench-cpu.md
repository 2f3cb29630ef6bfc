# Model bench: CPU of the ring deck

The model bench reads the band frequencies, the gain points, the ISF kicks and the control noise on one ring deck: bias, V-to-I, ring and the four output buffers. Until now clk0 and clk90 were loaded by two clkbuf_16 cells beside their 100 fF of wire. The cells' outputs drove nothing, but their 80 devices were almost a third of the deck's 260 and switched at the ring's frequency in every transient. The loads are now capacitors of 7.4 fF, the input capacitance of clkbuf_16 in the kit's Liberty data (7.40, 7.45 and 7.48 fF at tt, ss and ff). The buffers see the same load to within a fraction of a femtofarad, and the band frequencies in the bench's note did not change in their last printed digit at any corner.

The bands run went from 105 to 31 s at tt, the 18 gain runs from 101 to 46 s and the kick run from 236 to 115 s (seconds from deck to log, one ngspice process each). Nothing else in the bench changed.

## CPU by stage

| Stage (CPU minutes) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bands, gains and pumps | 3.62 | 1.44 | 3.45 | 1.62 | 3.23 | 1.83 |
| trim, alignment and walk | 8.16 | 8.41 | 8.78 | 8.91 | 9.65 | 9.87 |
| ISF, ring and control noise | 4.08 | 2.01 | 3.74 | 2.29 | 4.24 | 2.41 |
| model and lock sequence | 0.33 | 0.23 | 0.23 | 0.27 | 0.23 | 0.25 |
| total | 16.21 | 12.10 | 16.22 | 13.10 | 17.37 | 14.38 |

The injection stage runs the same decks before and after, so its spread of 1 to 3 % is the load of the machine, which ran eight simulations at a time. On this machine the baseline took 16.2 minutes at tt where the CI run of e70fcc2 took 18.4.

The bench is still well above its share of 5 minutes a corner. Two thirds of what is left is the injection stage, and most of that is the pulse bench's alignment (the free runs at N f_ref, the sweep and the walk, about 8 minutes), which is being made cheaper on its own. The kick run (about 2 minutes) and the gain runs (about 1 minute) are the largest parts of this bench's own decks.

## Figures

Every printed figure, before and after, at each corner. The largest change is gamma_dc at ss, 0.35 %.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| vmid_v | 1.0787 | 1.0787 | 1.0248 | 1.0248 | 1.1326 | 1.1326 |
| i_int_ua | 6.295 | 6.295 | 5.092 | 5.092 | 7.899 | 7.899 |
| boost | 3.880 | 3.880 | 3.877 | 3.877 | 3.881 | 3.881 |
| rp_ip_v | 0.3892 | 0.3892 | 0.3762 | 0.3762 | 0.4037 | 0.4037 |
| r_p_kohm | 19.077 | 19.077 | 23.035 | 23.035 | 15.683 | 15.683 |
| i_prop_ua | 20.402 | 20.402 | 16.331 | 16.331 | 25.744 | 25.744 |
| i_int_low_ua | 6.309 | 6.309 | 5.104 | 5.104 | 7.914 | 7.914 |
| boost_low | 3.893 | 3.893 | 3.894 | 3.894 | 3.891 | 3.891 |
| rp_ip_low_v | 0.3892 | 0.3892 | 0.3762 | 0.3762 | 0.4037 | 0.4037 |
| i_int_high_ua | 6.261 | 6.261 | 5.057 | 5.057 | 7.862 | 7.862 |
| boost_high | 3.813 | 3.813 | 3.772 | 3.772 | 3.836 | 3.836 |
| rp_ip_high_v | 0.3892 | 0.3892 | 0.3762 | 0.3762 | 0.4037 | 0.4037 |
| beta | 0.221 | 0.221 | 0.183 | 0.183 | 0.305 | 0.305 |
| neutral_offset_ps | -16.1 | -16.1 | -8.4 | -8.4 | -19.9 | -19.9 |
| gamma_dc | 0.2305 | 0.2308 | 0.1976 | 0.1969 | 0.2557 | 0.2559 |
| gamma_rms | 0.3826 | 0.3832 | 0.3379 | 0.3374 | 0.4176 | 0.4175 |
| fallback_bw_mhz | 3.161 | 3.161 | 2.290 | 2.290 | 4.637 | 4.637 |
| fallback_bw_min_mhz | 2.168 | 2.168 | 1.625 | 1.625 | 2.892 | 2.891 |
| fallback_bw_max_mhz | 3.161 | 3.161 | 2.290 | 2.290 | 4.637 | 4.637 |
| fallback_pm_deg | 67.46 | 67.46 | 68.93 | 68.93 | 64.91 | 64.91 |
| jitter_inject_ps | 27.663 | 27.663 | 32.355 | 32.355 | 22.926 | 22.927 |
| jitter_fallback_ps | 48.873 | 48.873 | 59.196 | 59.196 | 41.606 | 41.607 |
| slow_mode_cycles | 18.33 | 18.33 | 22.13 | 22.13 | 17.86 | 17.86 |
| boost_needed | 6.23 | 6.23 | 6.95 | 6.95 | 6.34 | 6.34 |
| boost_stable_max | 594.4 | 594.4 | 929.1 | 929.1 | 359.6 | 359.6 |
| lock_time_us | 10.56 | 10.56 | 11.20 | 11.20 | 10.40 | 10.40 |
| lock_cycles | 528 | 528 | 560 | 560 | 520 | 520 |

## ISF kicks depend on the band frequency

The kicks are placed at a spacing of 6 1/32 periods of the band frequency that the bands run gives, not of the kick run's own period. Read from one run per band, band 3 at tt came out 427 ppm faster (793.39 instead of 793.05 MHz). Over the 190 periods of the kick run that moves the last kicks by 0.08 of a period, so the ISF is sampled at other phases, and gamma_dc and gamma_rms moved by about 2 %. This is why the bands run was left as it is. The changes that were tried and not kept are in the attempts record on the model bench's CPU. Any change of the bands run or of the kick schedule must be checked against both gamma figures at all three corners.

## Runs

Before: `signoff sim signoff/siclo.toml model --corner CORNER --out build/base-CORNER` on a clean export of commit a577827, for tt, ss and ff. After: the same command on a clean export of commit f7305f3. 

## CPU by deck

The bench prints its CPU minutes by step in a note. The table gives the seconds from deck to log of each ngspice process in the tt run on commit a3b708b, a quiet machine, where the sum came within 2 % of the bench's printed 8.24 minutes.

| Deck | Owner | Simulated | Seconds |
|---|---|---|---|
| bands | this bench | 160 ns | 31 |
| gains | this bench | 18 runs of 14 ns | 44 |
| pumps | this bench | 18 operating points | 7 |
| trim | pulse bench | 69 ns | 29 |
| ring supplies | pulse bench | 3 runs of 5 ns | 3 |
| free runs | pulse bench | 3 sessions of 29.5 ns | 105 |
| sweep | pulse bench | 74 ns | 81 |
| walk | pulse bench | 108 ns | 71 |
| kicks | this bench | 257 ns | 110 |
| ring noise | this bench | 16 operating points | 3 |
| control noise | this bench | 3 noise runs | 2 |

The pulse bench's decks take 289 s, more than the bench's whole share of 5 minutes, and this bench's own decks take 197 s. Each start of ngspice costs about 3 s before the first operating point, because the corner's models are read and bound to the devices, so the 13 starts are about 40 s. Every operating point of the ring decks goes through dynamic gmin stepping, about 0.4 s each.

We found no cut in this bench's own decks that leaves its figures as they are:

- The kicks cannot be fewer, since 16 kicks moved gamma_dc by 2 % in the last round.
- The kicks cannot come closer. A kick's step is read from crossings 3.6 periods before it and 2 to 4.6 periods after it, so 6 periods is the smallest whole spacing that keeps the next kick's early crossings out of the 2 periods in which the ring settles.
- The 15 ns before the first kick and the bands run set the phases at which the ISF is sampled, and a shift of 0.08 of a period moved gamma_dc and gamma_rms by about 2 %.
- The gain runs cannot be shorter, as the attempts record shows.
- The noise decks cost their starts and operating points, not their frequency points.

The sweep on the walk's deck was the one change that saved time (a third of the sweep), but it moved the neutral point and beta at ss, so it was withdrawn. Divn cannot be left out of the sweep without a change in the figures.

## The sweep's tenth pulse

The sweep's reference source runs on after its ninth pulse, so a tenth pulse lands 3 ns before the run ends. It is not read, because it lies within four ring periods of the last crossing. The ninth pulse's step is read from every crossing up to the end of the run, however, and two of them come after the tenth pulse. Read from the stored sweeps of the baseline with the crossings cut a quarter period before the tenth pulse, the ninth pulse's step is -16.9 ps instead of -23.3 ps at tt and 15.6 ps instead of 22.8 ps at ss. At tt that pulse brackets the rising zero, which then moves from -20.4 to -34.3 ps, so the walk starts elsewhere. It lies outside T/32 of the neutral point, so beta's fit does not use it. This is a matter for the pulse bench's sweep, and nothing was changed here.
