* The fitted dividers read the state through these nodes, so that they need no event-driven
* counter, whose bridges would place edges only to a time step. The ring, div2 and divn must
* therefore be swapped together.
.global ring_c1 ring_s1 ring_c8 ring_s8 ring_c16 ring_s16
.subckt ring vdd vss vbp band0 band1 band2 inj p0 n0 p1 n1 p2 n2 p3 n3 vr
.param neutral=0.0 vr_level=1.2 inj_level=0.9 gain=3 settle=2
* The phase step of a pulse, in ring periods (positive later), at 33 places a sixteenth of a half
* period apart, from half a period before the neutral point to half a period after it
.param step0=0 step1=0 step2=0 step3=0 step4=0 step5=0 step6=0 step7=0 step8=0 step9=0 step10=0 step11=0 step12=0 step13=0 step14=0 step15=0 step16=0 step17=0 step18=0 step19=0 step20=0 step21=0 step22=0 step23=0 step24=0 step25=0 step26=0 step27=0 step28=0 step29=0 step30=0 step31=0 step32=0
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

* PULSE TIMING
* The ring keeps its free phase through the pulse and then moves by the tabulated step in the
* 100 ps after the pulse's falling edge, so that the step depends only on where the pulse's centre
* fell and not on how the phase moves under it. The lags on large capacitors force short time
* steps on the pulse edges, because the ring state's own charge is too small to.
Bswitch switch vss V = 0.5*(1 + tanh((v(inj, vss) - inj_level)/0.05))
Rfast switch fast 1
Cfast fast vss 5p
Rslow switch slow 1
Cslow slow vss 25p
Rclear switch clear 1
Cclear clear vss 100p
Bopen open vss V = 0.5*(1 - tanh((v(clear) - 0.02)/0.005))

* STAGE PHASE AT THE PULSE EDGES
* One pair follows the phase until the pulse rises and holds it until the step is taken, the other
* follows it while the pulse is high. Their sum points at the phase of the pulse's centre, late by
* the 10 ps tracking lag, which the turn below takes back.
Brc vss rc I = 1e-3*100*((1 - v(switch))*v(open) + 1e-6)*(v(c16) - v(rc))
Brs vss rs I = 1e-3*100*((1 - v(switch))*v(open) + 1e-6)*(v(s16) - v(rs))
Bfc vss fc I = 1e-3*100*(v(switch) + 1e-6)*(v(c16) - v(fc))
Bfs vss fs I = 1e-3*100*(v(switch) + 1e-6)*(v(s16) - v(fs))
Crc rc vss 1p
Crs rs vss 1p
Cfc fc vss 1p
Cfs fs vss 1p

* PULSE PLACE AGAINST THE NEUTRAL POINT, RAD
* The stage-1 crossing rises at a stage phase of pi/4, and the neutral point lies neutral later.
Bturnback back vss V = pi/4 + neutral - atan(2*pi*v(vbp, vss)/100)
Bpc pc vss V = (v(rc) + v(fc))*cos(v(back)) + (v(rs) + v(fs))*sin(v(back))
Bps ps vss V = (v(rs) + v(fs))*cos(v(back)) - (v(rc) + v(fc))*sin(v(back))
Bplace place vss V = 2*atan(v(ps)/(sqrt(v(pc)*v(pc) + v(ps)*v(ps)) + v(pc) + 1e-4))

* PHASE STEP, TAKEN AFTER THE PULSE
Bshift shift vss V = pwl(v(place), -3.14159265, step0, -2.94524311, step1, -2.74889357, step2, -2.55254403, step3, -2.35619449, step4, -2.15984495, step5, -1.96349541, step6, -1.76714587, step7, -1.57079633, step8, -1.37444678, step9, -1.17809724, step10, -0.98174770, step11, -0.78539816, step12, -0.58904862, step13, -0.39269908, step14, -0.19634954, step15, 0.00000000, step16, 0.19634954, step17, 0.39269908, step18, 0.58904862, step19, 0.78539816, step20, 0.98174770, step21, 1.17809724, step22, 1.37444678, step23, 1.57079633, step24, 1.76714587, step25, 1.96349541, step26, 2.15984495, step27, 2.35619449, step28, 2.55254403, step29, 2.74889357, step30, 2.94524311, step31, 3.14159265, step32)
Bturn turn vss V = -2*pi*v(shift)*max(v(slow) - v(fast), 0)/0.02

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
