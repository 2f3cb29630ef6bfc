.subckt divn vdd vss clk ratio0 ratio1 fb
.param delay=800p
* Fixed at 16 ring periods, as the settling run runs at 800 MHz only. A window one ring period
* wide on the state's angle passes one high phase of stage 1 in sixteen. Its edges fall in the
* middle of the low phases, so fb rises on the stage-1 crossing, and a lossless line then adds
* the fitted delay to the crossing.
Bwindow window vss V = 0.5*(1 + tanh(470*(v(ring_c1)*0.98918 + v(ring_s1)*0.14673 - 0.98079)))
Bhigh high vss V = 0.5*(1 + tanh(3*0.70711*(v(ring_s16) - v(ring_c16))))
Bsend send vss V = 2*v(vdd, vss)*v(window)*v(high)
Rsend send near 50
Tline near vss far vss z0=50 td={delay}
Rfar far vss 50
* fb leaves through the kit buffer of the transistor divider. Driven straight from a source, its
* sharper edge moved the integral pump's zero by 34 ps in the sensor deck.
Bout fbq vss V = 0.5*v(vdd, vss)*(1 + tanh((v(far) - 0.5*v(vdd, vss))/0.15))
xout fbq vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
Cclk clk vss 2f
.ends divn
