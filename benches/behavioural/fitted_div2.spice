.subckt div2 vdd vss clk out
* Half the stage phase, from the fitted ring's state; clk is a load only
Bout out vss V = 0.5*v(vdd, vss)*(1 + tanh(v(ring_s8) - v(ring_c8)))
Cclk clk vss 2f
.ends div2
