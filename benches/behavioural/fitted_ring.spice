* The fitted dividers read the state through these nodes, so that they need no event-driven
* counter, whose bridges would place edges only to a time step. The ring, div2 and divn must
* therefore be swapped together.
.global ring_c1 ring_s1 ring_c8 ring_s8 ring_c16 ring_s16
.subckt ring vdd vss vbp band0 band1 band2 inj p0 n0 p1 n1 p2 n2 p3 n3 vr
.param pull=4.0 neutral=0.0 vr_level=1.2 inj_level=0.9 gain=3 settle=2
* vbp carries the frequency in GHz from the fitted vtoi. The band pins are not read, because the
* frequency is fitted at the preset band.

* SLOW QUADRATURE STATE, TIME IN NS
* The state turns at 1/16 of the ring's frequency and the stage phase is 16 times its angle.
* Trapezoidal integration slows an oscillator by (w h)^2/12, 0.02 % at 800 MHz and a 10 ps
* step but 256 times less at 50 MHz, so the frequency no longer depends on the step.
Bx vss x I = 1e-3*(-(2*pi*v(vbp, vss) + v(turn))/16*v(y) + settle*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))
By vss y I = 1e-3*((2*pi*v(vbp, vss) + v(turn))/16*v(x) + settle*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))
Cx x vss 1p
Cy y vss 1p

* STAGE PHASE, THE STATE RAISED TO THE 16TH POWER
Bc1 c1 vss V = v(x)/sqrt(v(x)*v(x) + v(y)*v(y) + 1e-12)
Bs1 s1 vss V = v(y)/sqrt(v(x)*v(x) + v(y)*v(y) + 1e-12)
Bc2 c2 vss V = v(c1)*v(c1) - v(s1)*v(s1)
Bs2 s2 vss V = 2*v(c1)*v(s1)
Bc4 c4 vss V = v(c2)*v(c2) - v(s2)*v(s2)
Bs4 s4 vss V = 2*v(c2)*v(s2)
Bc8 c8 vss V = v(c4)*v(c4) - v(s4)*v(s4)
Bs8 s8 vss V = 2*v(c4)*v(s4)
Bc16 c16 vss V = v(c8)*v(c8) - v(s8)*v(s8)
Bs16 s16 vss V = 2*v(c8)*v(s8)

* PULL OF THE STAGE-1 SWITCH, RAD/NS OF STAGE PHASE
* The pulse turns the stage phase toward the stage-1 crossing shifted by the neutral angle, at a
* rate of pull/2 sin(2 (phi - phi_neutral)), so that a pulse of width w removes 1 - exp(-pull w)
* of a small error.
* The switch's turn-on passes through a 10 ps lag on a large capacitor, whose charge error
* forces short steps on the pulse edges, because the ring state's own charge is too small to.
Bswitch switch vss V = 0.5*(1 + tanh((v(inj, vss) - inj_level)/0.05))
Rlag switch on 1
Clag on vss 10p
Bturn turn vss V = 0.5*pull*v(on)*((v(c16)*v(c16) - v(s16)*v(s16))*cos(2*neutral) + 2*v(c16)*v(s16)*sin(2*neutral))

* STAGE OUTPUTS, 45 DEGREES APART
Bp0 p0 vss V = 0.5*vr_level*(1 + tanh(gain*v(s16)))
Bn0 n0 vss V = 0.5*vr_level*(1 - tanh(gain*v(s16)))
Bp1 p1 vss V = 0.5*vr_level*(1 + tanh(gain*0.70711*(v(s16) - v(c16))))
Bn1 n1 vss V = 0.5*vr_level*(1 - tanh(gain*0.70711*(v(s16) - v(c16))))
Bp2 p2 vss V = 0.5*vr_level*(1 - tanh(gain*v(c16)))
Bn2 n2 vss V = 0.5*vr_level*(1 + tanh(gain*v(c16)))
Bp3 p3 vss V = 0.5*vr_level*(1 - tanh(gain*0.70711*(v(s16) + v(c16))))
Bn3 n3 vss V = 0.5*vr_level*(1 + tanh(gain*0.70711*(v(s16) + v(c16))))

* STATE FOR THE DIVIDERS
Bgc1 ring_c1 vss V = v(c1)
Bgs1 ring_s1 vss V = v(s1)
Bgc8 ring_c8 vss V = v(c8)
Bgs8 ring_s8 vss V = v(s8)
Bgc16 ring_c16 vss V = v(c16)
Bgs16 ring_s16 vss V = v(s16)

* VIRTUAL SUPPLY AND SWITCH GATES
* vr is held at the whole core's level, because the pulse generator's replica follows it.
Bvr vr vss V = vr_level
Cinj inj vss 12f $ gates of the stage-1 switch units, 3.8 um at L = 0.3 um
.ends ring
