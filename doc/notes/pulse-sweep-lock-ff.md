# Pulse sweep locked at ff

The first pulse bench run at ff with the aligning delay at N f_ref stopped with "the phase step never rises through zero". Its 17 sweep pulses fell at only two places, near -125 ps and +490 ps from the stage-1 crossing, because the ring had locked to the pulse train. The sweep's spacing was set from 800 MHz, while the ring in the sweep's deck ran at 806 MHz (band and vi were chosen from the oscillator deck, which loads the ring a little differently). Five and 7/16 periods of 800 MHz are 5.478 of the ring's own periods, so two strides came back within 0.044 of a period (55 ps), and at ff two pulses pull the ring by about 56 ps. Run: `signoff sim signoff/siclo.toml pulse --corner ff --out build/pulse-ff-locked`, working tree on top of 392ed29.

The sweep now runs in a session of its own, after the free runs, and its spacing comes from the period of a free run at the sweep's own band and vi in the same deck (the ratio-16 condition when it falls on the same point). That costs one more ngspice start. The model bench's 9-pulse sweep at ff did not lock and was left as it ran.
