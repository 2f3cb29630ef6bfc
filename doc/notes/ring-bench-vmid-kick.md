# ring bench: vi source floating on vmid disturbed the bias

The first ring bench drove vi through a voltage source connected between vmid and vi. Each step of vi moved the gate charge of the vi input pair (about 170 fF) into vmid, and vmid recovers through its 38 kOhm divider and 2.4 pF with a 90 ns time constant. Because the bias current is vmid across a resistor, I_0 drifted after every step and K_V at the top of bands 4 to 7 came out high at tt.

The bench now runs an operating point first and drives vi from ground at that vmid plus the step. The loop sees the same effect in a milder form, since the pumps move vi slowly.
