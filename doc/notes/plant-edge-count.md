# Plant: fb edges counted twice near the reference edge

The cycle-level plant runs the ring for one reference period and then applies the next pulse, which pulls the stage-1 crossing toward the pulse. In injected lock at a trim code one step late, fb rests about 18 ps after the reference edge, so the ring's fb phase crossed a whole count at the end of one period and the pulse pulled it back below that count at the start of the next. The count of that cycle and of the next then both held the same edge. The logic's lock detection saw one extra count every 32 cycles and dropped injection each time, so the sequence never reached injected lock.

A real divider gives that edge once. The plant now keeps the last whole fb cycle it has counted and counts only forward from it. The sequence run with the default parameters at N 16 now reaches injected lock in 528 reference cycles. tests/test_model_plant.py holds a case with the pulse one code late that must count exactly one edge a cycle.
