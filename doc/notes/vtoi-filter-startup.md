# vtoi: start-up with the tail-gate filter

The tail-gate filter's time constant is about 40 µs, and vi_rst shorts it through reset and band search. While it is shorted, the 10 µA from the bias core charges the whole tail-gate line, the sinks' gates and any filter capacitor, so the line's capacitance sets how fast I_0 comes up after power-on.

We ran bias, V-to-I and ring (band 4) from a 1 µs supply ramp, with vi = vp = vmid and vi_rst high from the start of the ramp until the end of band search. The case taken is the earliest one: reset released as the ramp ends, so that band search starts 16 settle cycles later (1.32 µs) and ends after four trials of 36 cycles (4.20 µs), where vi_rst falls. Each figure is compared with the same deck's operating point at the full supply.

| Circuit | Corner | vbp within 1 mV from | Ring at band search's start | Ring at its end | Ring 0.5 µs after vi_rst falls |
|---|---|---|---|---|---|
| Without filter (0c3a26d) | ss | 1.59 µs | −13.5 % | 0.000 % | 0.000 % |
| Filter with a 10 pF MIM capacitor (3d8bc27) | ss | 3.20 µs | not yet running | +0.029 % | 0.000 % |
| Filter with a 10 pF MIM capacitor (3d8bc27) | ff | 2.61 µs | not yet running | +0.057 % | −0.002 % |
| Filter on the sinks' gates alone (93ae533) | ss | 2.12 µs | −58.9 % | +0.049 % | −0.001 % |
| Filter on the sinks' gates alone (93ae533) | ff | 1.83 µs | −50.2 % | +0.082 % | −0.011 % |

Ring frequencies are given against the run's final frequency. With the MIM capacitor the line held about 29 pF, and at ss the bias and V-to-I settled only during the third trial of band search, twice as late as without the filter. The capacitor was removed: the sinks' own 19 pF of gate with the 2 MOhm resistor still put the corner near 4 kHz, below the jitter band. Without it the line settles 1.1 µs after the ramp at ss and 0.8 µs at ff, during the first trial.

In every case bias and V-to-I are settled well before band search ends, and the step at the bypass's turn-off moves the ring by 0.1 % or less, against the count's 3 % resolution. If reset is released as the ramp ends, the first trial of band search counts on a ring that is still starting, at ss and ff with the filter and at ss without it (13.5 % slow at the trial's start). How much of the first trial that costs depends on when the system releases reset, which the IP does not control, and it has not been run through the logic's sequence. The model bench's lock_time_us does not model start-up and read 9.32 µs at tt with the filter.

Runs: a private command bench (`signoff sim build/h1/startup.toml startup --corner CORNER`), one transient of 5.7 µs at a 20 ps step and one operating point, on the commits named. The model bench figure is `signoff sim signoff/siclo.toml model --corner tt`, commit 93ae533.
