# ring bench: crossing count fell just below two at ss

The ring bench failed at ss under the sign-off tool with "ring stopped or too slow in segment 0", while a scratch run of the same deck had passed. The ring was running. It starts at once from its .ic and has settled at 335 MHz within 8 ns in band 0 at the bottom of the window, so the 7 ns measuring window contains two rising crossings of p1 - n1, which is what the check asks for. The deck counted them as the mean of a 0/1 vector times its length. For the 24727 samples of the sign-off run that product is 1.9999999999999998, and the check failed. The scratch run had one sample more and happened to give exactly 2.

The count is now rounded to a whole number before the check, and a window with fewer than two crossings still fails the run.

We also found that the segment after the 0.4 V step was measured from 5 ns after the step. vbp settles with a time constant of about 4 ns at ss, so K_V at the top of the window read between 35 % low (band 1) and 62 % high (band 7) at ss, compared with a run that gives every band 118 ns. Within the same 60 ns per band, the three steps now get 10, 16 and 10 ns. K_V is then within 20 % of the long run at ss and within 11 % at ff, and the bench costs the same CPU time. The band switch is still not fully settled when its window opens, so the bench reads overlap_min_pct about 0.7 points high at ss and 0.2 points high at ff.
