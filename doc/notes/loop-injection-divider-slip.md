# A pulse far from its crossing may slip the divider

In the loop bench at ff (commit 5aa0c02) the pump-off injected run at code 8 started with fb 84 ps early, and one reference cycle later fb was 7.47 ns late, six ring periods. The pulse landed about 160 ps from the stage-1 crossing, because the replica is short at ff. The slip was read as an extra edge at the stage-1 buffer from shorting p1 and n1 that far from a crossing, counted by the dividers.

Nothing is fixed yet. The replica must stay within the trim range at every corner (see the attempts on injected lock at ff), and the pulse bench must check, at the ends of the trim range, that a pulse never adds or removes a divider count.

The same slip showed at ss in the sign-off run of commit ad1f4d9: the pump-off run at code 13 started with fb 73 ps early and was six ring periods late after the first pulse. An earlier ss run of the same circuits, whose first pulse landed elsewhere, did not slip.

Later runs found a second way to lose divider counts: after power-up the dividers' first count can be short, with no pulse at all (design note on the dividers' first count). The six-period slips above were read from runs that did not record the fb edges before the first pulse, so whether the pulse or the dividers' start caused them is not settled; the pulse bench's sweep of the pulse over a ring period is what will tell.
