# Pulse sweep locked to a three-pulse pattern

The pulse bench sweeps the injection pulse over one ring period by spacing the reference edges a whole number of ring periods plus a fraction of one. With a fraction of 5/16 the first run at tt (working tree on top of 5b515b3) placed its 17 pulses at only three positions, near -390, +10 and +430 ps from the stage-1 crossing. Three strides of 5/16 come back within T/16 (79 ps) of where they started, and the pull of three pulses is larger than that, so the ring settled into a pattern that repeated every three pulses.

The stride is now 7/16 of a period. Two strides come back within T/8, which is more than two pulses can pull, and sixteen strides visit every sixteenth of the period. At tt the largest gap between the 17 positions was then 12 % of a period.

The same run showed which zero of the phase step is the aligned one. A pulse pulls the crossing towards itself, so a pulse later than the crossing moves the ring later. The stable neutral point is therefore where the step rises through zero with the pulse position, about 45 ps before the rising crossing at tt and ff. The zeros where the step falls, about 230 ps before the rising crossing and the same distance before the falling one, push the ring away and are never reached in lock. The first version of the measurement took a falling zero and put the aligning code near -2 at tt.
