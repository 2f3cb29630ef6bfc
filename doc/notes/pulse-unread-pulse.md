# A pulse that is not read moves the step of the one before it

The sweep and the walk place the reference with a periodic source, so the source goes on pulsing after the last pulse that is read. The step of each pulse is read from the crossings between it and the next pulse passed to the reading. A pulse within four ring periods of the run's end is dropped from that list, so the crossings after it count towards the step of the pulse before it.

In the walk this is the twelfth pulse, which lies near the neutral point and inside T/32 of it, so beta's line takes the error. On a synthetic ring with a sine response at 803 MHz (tests of the shared phase response), the reading without a cut gave beta 0.231 and 0.324 where the response had 0.22 and 0.31, and the neutral point moved by 0.6 ps. The note on the model bench's CPU reports the same effect for the sweep's tenth pulse.

The loop bench cuts each wave at the rise of the first pulse that is not read, 20 ps early, before it reads the steps, and then reads the synthetic ring within 1 % of its beta. The pulse bench reads as before, so that its figures stay as they were. The two benches therefore differ on the same circuit by this reading, by about 5 % of beta on the synthetic ring. Cutting the pulse bench's waves the same way is the fix, and it changes the pulse bench's beta and aligning code.
