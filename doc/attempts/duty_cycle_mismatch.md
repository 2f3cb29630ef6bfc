# duty_cycle_mismatch

The stretch row holds the duty cycle of clk0 and clk90 between 47 and 53 % in every one of 25 fixed-seed mismatch samples at tt. It gates nothing.

## Current state

The row is missed. `signoff sim signoff/siclo.toml quad --corner tt` at commit 689dbe0 read 42.37 to 58.39 % over the 25 samples, 17 of them outside 47 to 53 %. The spread comes from the output buffers, as for quadrature_mismatch (doc/attempts/quadrature_mismatch.md), and the same outbuf repair (design review C6) is the fix.

## First mismatch run

Nothing was changed in the circuits. Over the 25 fixed-seed samples at tt the duty cycle farthest from 50 % ranged from 46.3 % to 59.9 %, and 20 samples lay outside 47 to 53 %. Nominal tt gave 52.3 % (clk90), ss 54.8 % and ff 48.3 %, so the buffers are already off centre without mismatch. At the ring's nodes the duty cycle stayed within 49.9 to 50.2 % over the same samples.

With the ss and ff models the same seeds gave 53.0 to 59.8 % (ss) and 36.6 to 59.0 % (ff).

Runs: `signoff sim signoff/siclo.toml quad --corner CORNER -j 1` for tt, ss and ff, working tree on top of f26f47e with the V-to-I as it stood at 21:25 UTC.
