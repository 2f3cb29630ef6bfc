# Behavioural divider one nanosecond late

The first behavioural loop settled with the pulse pinned near the falling crossing of stage 1, and the aligning code came out far below the trim range. The loop bench at tt with every block behavioural showed the divider path (stage-1 crossing to fb) at 1.1 ns against the 0.24 ns written into the behavioural replica.

XSPICE's adc_bridge and d_dff add 1 ns by default (rise_delay and fall_delay), on top of the clock-to-output delay that we had set. Every bridge and flip-flop in benches/behavioural now sets these delays to 1 ps, and the behavioural loop then calibrates to code 7 and locks to 5.6 ps.
