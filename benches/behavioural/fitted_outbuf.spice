.subckt outbuf vdd vss inp inn out
* No state of its own and a soft edge, so that the four clocks set no time step. fb takes its
* edge from the ring's state in divn, so no edge time depends on these outputs.
Bout out vss V = 0.5*v(vdd, vss)*(1 + tanh(v(inp) - v(inn)))
.ends outbuf
