# Trim step depends on the previous code

The first pulse bench changed the trim code every reference cycle. At tt the steps came out between -70 and +43 ps, and the code 4 to 5 and 8 to 9 steps were negative, although every step was about 15 ps when measured on its own.

A unit load whose switch opens while tn is high keeps the full supply across its capacitor, with the bottom plate floating at ground. The next falling edge on tn pushes the bottom plate below ground until the switch conducts again, so for one cycle the unit still loads tn. The real logic holds a code for at least 24 reference cycles, so we hold each code for two cycles in the bench and measure the second. The steps are then uniform (14.9 to 15.9 ps at tt). A code must be held for at least one reference cycle before a pulse is relied on.
