# Twisted-ring divider locks into a wrong cycle

A 4-bit twisted-ring counter (D1 = not Q4) was the first candidate for the divide by 8, with feedback terms added for 7 and 6. Enumerating all 16 start states in a short script showed that it has a second, parasitic cycle. divn has no reset, so the divider could power up dividing by the wrong number and stay there.

No single and-or-invert gate of the four register outputs gives a self-correcting divide by 8 with one high run per period. With a fifth stage the gate D1 = not (Q2 en6 + Q3 Q4 + Q4 Q5) works for all three ratios, and every one of the 32 states enters the counting cycle within a few clocks. The enable for the Q4 Q5 term is folded into the fifth stage's D input (Q5 is cleared while the ratio is 7), so the feedback stays a single sky130_fd_sc_hd__a222oi_1 and no extra gate sits in the loop.
