.subckt pulsegen vdd vss ref trim0 trim1 trim2 trim3 inj_en ibn vr inj ref_pfd
.param first_ns = 0.6 step_ns = 0.025 width_ns = 0.25 divider_ns = 0.24

* TIMING RAMP, 1 V/NS FROM THE REFERENCE EDGE
Bramp vss ramp I = (v(ref) > 0.9 ? 1m*(v(ramp) < 6 ? 1 : 0) : -v(ramp)/100)
Cramp ramp vss 1p
Bcode delay vss V = first_ns + step_ns*((v(trim0) > 0.9 ? 1 : 0) + (v(trim1) > 0.9 ? 2 : 0) + (v(trim2) > 0.9 ? 4 : 0) + (v(trim3) > 0.9 ? 8 : 0))

* PULSE AND REPLICA EDGES
Binj inj vss V = (v(inj_en) > 0.9 && v(ref) > 0.9 ? 1.8 : 0)*0.5*(1 + tanh((v(ramp) - v(delay))/0.01))*0.5*(1 + tanh((v(delay) + width_ns - v(ramp))/0.01))
Bpfd ref_pfd vss V = 1.8*0.5*(1 + tanh((v(ramp) - (first_ns + 8*step_ns + 0.5*width_ns + divider_ns))/0.01))
Rbias ibn vss 50k
.ends pulsegen
