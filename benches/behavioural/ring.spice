.subckt ring vdd vss vbp band0 band1 band2 inj p0 n0 p1 n1 p2 n2 p3 n3 vr
.param unit_ghz = 0.0889 pull = 1.43 settle = 2 gain = 3

* FREQUENCY IN GHZ
Bfreq freq vss V = unit_ghz*(6 + (v(band0, vss) > 0.5*v(vdd, vss) ? 1 : 0) + (v(band1, vss) > 0.5*v(vdd, vss) ? 2 : 0) + (v(band2, vss) > 0.5*v(vdd, vss) ? 4 : 0))*v(vbp, vss)

* PULL OF THE STAGE-1 SWITCH, RAD/NS
Bturn turn vss V = 0.5*pull*0.5*(1 + tanh((v(inj, vss) - 0.5*v(vdd, vss))/0.05))*(v(x)*v(x) - v(y)*v(y))/(v(x)*v(x) + v(y)*v(y) + 1e-9)

* QUADRATURE STATE, TIME IN NS
Bx vss x I = 1e9*(-2*pi*v(freq)*v(y) + settle*v(x)*(1 - v(x)*v(x) - v(y)*v(y)) - v(turn)*v(y))
By vss y I = 1e9*(2*pi*v(freq)*v(x) + settle*v(y)*(1 - v(x)*v(x) - v(y)*v(y)) + v(turn)*v(x))
Cx x vss 1
Cy y vss 1

* START-UP KICK
Ikick vss x pulse(0 1 0 10p 10p 0.98n 1)

* STAGE OUTPUTS, 45 DEGREES APART
Bs0 s0 vss V = v(y)/sqrt(v(x)*v(x) + v(y)*v(y) + 1e-9)
Bs1 s1 vss V = (v(y)*0.70711 - v(x)*0.70711)/sqrt(v(x)*v(x) + v(y)*v(y) + 1e-9)
Bs2 s2 vss V = -v(x)/sqrt(v(x)*v(x) + v(y)*v(y) + 1e-9)
Bs3 s3 vss V = (-v(y)*0.70711 - v(x)*0.70711)/sqrt(v(x)*v(x) + v(y)*v(y) + 1e-9)
Bp0 p0 vss V = 0.5*v(vdd, vss)*(1 + tanh(gain*v(s0)))
Bn0 n0 vss V = 0.5*v(vdd, vss)*(1 - tanh(gain*v(s0)))
Bp1 p1 vss V = 0.5*v(vdd, vss)*(1 + tanh(gain*v(s1)))
Bn1 n1 vss V = 0.5*v(vdd, vss)*(1 - tanh(gain*v(s1)))
Bp2 p2 vss V = 0.5*v(vdd, vss)*(1 + tanh(gain*v(s2)))
Bn2 n2 vss V = 0.5*v(vdd, vss)*(1 - tanh(gain*v(s2)))
Bp3 p3 vss V = 0.5*v(vdd, vss)*(1 + tanh(gain*v(s3)))
Bn3 n3 vss V = 0.5*v(vdd, vss)*(1 - tanh(gain*v(s3)))
.ends ring
