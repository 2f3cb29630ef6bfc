# Pulse width moved with the trim code

With the ramp pulse former in place, the pulse bench at tt gave a width of 330 ps at code 0 falling to 256 ps at code 11, and the trim steps grew from 18 to 23 ps toward the top codes. At ss the width reached 352 ps at code 0.

The mirror gates of the pulse ramp and of the replica ramp hang on the ibn node, which only the 10 uA diode holds. When a ramp starts, its tail node jumps by about a volt and kicks the shared gates through the overlap capacitance of twelve 1 um by 1 um devices. The replica ramp starts at a fixed time and the pulse ramp at a time set by the code, so each saw a different mirror current.

A 2 pF MIM capacitor from ibn to vss now holds the gates. The width is then flat over the codes within 4 ps and the steps are uniform, but the undisturbed mirror current is lower, and the ramp capacitor had to be made smaller to bring the width back to 250 ps. The ibn node settles with a time constant of about 15 ns at power-up.
