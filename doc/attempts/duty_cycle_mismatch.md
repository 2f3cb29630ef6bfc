# duty_cycle_mismatch

## First mismatch run
Nothing was changed in the circuits. Over the 25 fixed-seed samples at tt the duty cycle farthest from 50 % ranged from 46.3 % to 59.9 %, and 20 samples lie outside 47 to 53 %. Nominal tt gives 52.3 % (clk90), ss 54.8 % and ff 48.3 %, so the buffers are already off centre without mismatch. At the ring's nodes the duty cycle stays within 49.9 to 50.2 % over the same samples, so the spread comes from the output buffers (see the quadrature_mismatch record).

With the ss and ff models the same seeds give 53.0 to 59.8 % (ss) and 36.6 to 59.0 % (ff).

Runs: `signoff sim signoff/siclo.toml quad --corner CORNER -j 1` for tt, ss and ff, working tree on top of f26f47e with the V-to-I as it stood at 21:25 UTC.
