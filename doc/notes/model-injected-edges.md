# Injected noise transfer counted one edge a cycle

The injected jitter estimate took the error at the comparison, just after the pulse, as the output's timing. Between two pulses the ring runs free, so the edges later in the reference cycle carry that error plus the ring's own drift since the pulse. For a ring with white FM and a pulse alone, the edge after the pulse reads 11 % low against the rms over every edge at beta = 0.2 and N = 16, and 26 % low at beta = 0.4.

The transfer from the ring's timing now takes, at each offset frequency, the rms over the N edges of a reference cycle of H + exp(j w k T_out) - 1, where H is the transfer to the comparison and k counts the edges from it. The pulse's and the reference's timing hold from one comparison to the next and keep their transfer. The transfer to the comparison also lost a stray delay of one reference cycle in the ring's input, which only its phase showed.

The model's tests check the new transfer against the closed form of an edge-level walk, the pulse applied as e <- (1 - beta) e on the first edge of each reference cycle and the rms taken over every edge. The model reads 599.4 fs and 406.1 fs at beta 0.2 and 0.4 for 100 fs per ring period, against 599.5 fs and 406.2 fs from the closed form. The old transfer gave 533.2 fs and 300.0 fs.
