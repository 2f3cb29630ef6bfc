# vtoi: start-up with the tail-gate and copy-gate filters

The tail-gate filter's time constant is about 40 µs, and vi_rst shorts it through reset and band search. While it is shorted, the 10 µA from the bias core charges the whole tail-gate line and the sinks' gates, so the line's capacitance sets how fast I_0 comes up after power-on. The vp pair's tail copy has its own filter of 5 to 9 kHz, which copy_track shorts. The logic sets copy_track from reset and after every band step until fallback settle ends, so it is high through the whole start-up, and with the bypass on the copy's diode charges the filter capacitor with a time constant near 30 ns.

## Start-up run

The start-up bench (`make startup CORNER=...`) runs bias, V-to-I and ring (band 4) from a 1 µs supply ramp with vi = vp = vmid. vi_rst comes from a logic-level source that follows the ramp and falls at the end of band search. copy_track is the tie cell's high output, which follows the supply as the logic's register in reset would. We take the earliest case, with reset released as the ramp ends and the reset synchroniser's two cycles left out. With the logic's counts read from its RTL, band search then starts at 1.32 µs, the first trial counts from 1.40 to 2.04 µs and the search ends at 4.20 µs.

Each node is compared with the same deck's operating point at the full supply (vi_rst low, copy_track high) and counts as settled from the moment it stays within 1 mV of it. Each ring frequency is the mean from the first to the last rising edge in its window, as a counter sees it, against the mean over the last 100 ns of the run.

| Corner | vbp settled | Tail gate settled | Copy gate settled | Ring at search start | First trial's count window | Ring at search end | Ring 0.5 µs after vi_rst falls | Band 4, final | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| ss | 2.126 µs | 1.983 µs | 2.126 µs | −59.6 % | −8.85 % | +0.049 % | −0.001 % | 775.1 MHz | 6.92 |
| tt | 1.950 µs | 1.826 µs | 1.915 µs | −54.8 % | −5.62 % | +0.064 % | −0.002 % | 871.5 MHz | 8.26 |
| ff | 1.828 µs | 1.721 µs | 1.781 µs | −52.3 % | −3.84 % | +0.082 % | −0.011 % | 978.8 MHz | 8.27 |

At every corner bias and both gates of the V-to-I have settled by 2.13 µs, at the latest 6 ns into the second trial's count window and 2.07 µs before band search ends, so the first trial is the only one that counts on a ring still speeding up. The second trial's count window (2.12 to 2.76 µs) reads −0.019 % at ss, +0.049 % at tt and +0.078 % at ff. The step at vi_rst's fall moves the ring by 0.1 % or less, against the count's 3 % resolution.

Runs: `signoff sim benches/startup.toml startup --corner CORNER -j 1 -D startup_options="" --out FOLDER`, the command of `make startup` with an output folder of its own, at ss, tt and ff on commit 69ea78a. Each is one operating point and one transient of 5.7 µs at a 20 ps step. CPU minutes are as the bench printed them.

## First trial of band search

The first trial decides the top bit of the band, so a count that reads short on a starting ring could send the search to the wrong half. We counted the ring's rising edges from the runs above in the first trial's window and divided them by N at every phase of the divider. The count is the number of fb edges in the window, against 32 on target.

| Corner | N = 12 | N = 14 | N = 16 |
|---|---|---|---|
| ss | 37 to 38 (settled 41.3) | 32 to 33 (settled 35.4) | 28 to 29 (settled 31.0) |
| tt | 43 to 44 (settled 46.5) | 37 to 38 (settled 39.8) | 32 to 33 (settled 34.9) |
| ff | 50 to 51 (settled 52.2) | 43 (settled 44.8) | 37 to 38 (settled 39.2) |

Every count is on the same side of 32 as that of the settled ring, so band search takes the same path as on a settled ring at each corner and ratio. There are no counts to spare at N = 14 at ss and N = 16 at tt, where the first trial reads 32 and a count of 31 would send the search to the upper half. In the system the window opens at least the synchroniser's two cycles later, on a faster ring, so these counts are the lowest. How much later reset is released is up to the system, which the IP does not control.

## Lock time

lock_time comes from the model bench, which runs the logic's own sequence on a settled plant. Since band search takes the same path in the start-up runs, that figure stands for them. The model bench on the commit with the copy-gate filter, 18ea790 (`signoff sim signoff/siclo.toml model --corner CORNER -j 1 --out FOLDER`), read lock_time_us of 9.80 at ss in 7.74 CPU minutes and 10.28 at ff in 7.49 CPU minutes, against the specification's 20 µs. These are the figures of the CI run of e901944, which read 9.32, 9.80 and 10.28 at tt, ss and ff. The code of commit ded66e5 differs from e901944 only in the loop bench, and its CI run kept lock_time off the pending list. The model bench was not run at tt on 18ea790.

## Earlier runs

Before the bench was in the repository, a private command bench ran the same transient on the tail-gate filter alone, with copy_track not yet a port.

| Circuit | Corner | vbp within 1 mV from | Ring at band search's start | Ring at its end | Ring 0.5 µs after vi_rst falls |
|---|---|---|---|---|---|
| Without filter (0c3a26d) | ss | 1.59 µs | −13.5 % | 0.000 % | 0.000 % |
| Filter with a 10 pF MIM capacitor (3d8bc27) | ss | 3.20 µs | not yet running | +0.029 % | 0.000 % |
| Filter with a 10 pF MIM capacitor (3d8bc27) | ff | 2.61 µs | not yet running | +0.057 % | −0.002 % |
| Filter on the sinks' gates alone (93ae533) | ss | 2.12 µs | −58.9 % | +0.049 % | −0.001 % |
| Filter on the sinks' gates alone (93ae533) | ff | 1.83 µs | −50.2 % | +0.082 % | −0.011 % |

With the MIM capacitor the line held about 29 pF, and at ss the bias and V-to-I settled only during the third trial of band search, twice as late as without the filter. The capacitor was removed, and the sinks' own 19 pF of gate with the 2 MOhm resistor still put the corner near 4 kHz, below the jitter band. The copy-gate filter and its bypass moved vbp's settling by less than 10 ns at ss and ff.

Runs: `signoff sim build/h1/startup.toml startup --corner CORNER`, one transient of 5.7 µs at a 20 ps step and one operating point, on the commits named.

## Again after C_I went to 12.5 pF

The start-up bench was run again at ss and ff on commit dd9d190 (`signoff sim benches/startup.toml startup --corner CORNER --out FOLDER`), after this issue's last circuit change, C_I from 10 to 12.5 pF in cp_int. The bench simulates bias, V-to-I, ring and outbuf with vi held, so cp_int is not in it, and every figure of the table above read the same at both corners: vbp settled at 2.126 and 1.828 µs, the tail gate at 1.983 and 1.721 µs and the copy gate at 2.126 and 1.781 µs, all before band search ends at 4.20 µs, and the first trial's counts as in the table. lock_time in the CI run of fddc7d2 reads 9.32, 9.80 and 10.28 µs at tt, ss and ff, met. The runs took 6.31 and 7.34 CPU minutes, side by side with nothing else running.
