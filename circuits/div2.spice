.subckt div2 vdd vss clk out

* INPUT STAGE, TRANSPARENT WHILE CLK LOW
xp1 na qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ 1.5x nmos, stacked pull-up
xp2 x clk na vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ same as xp1
xn3 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only discharges x

* PRECHARGED STAGE
xp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharges y in half a 2 GHz cycle at ss
xn5 y x nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x minimum, two-high stack
xn6 nb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xn5

* OUTPUT LATCH
xp7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ single pull-up, 1.5x the stack
xn8 qb clk nc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x minimum, sets the clk-to-out edge
xn9 nc y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xn8

* OUTPUT BUFFER
xp10 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives six flip-flop clocks and wire
xn10 out qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pmos

* WIRING
cx x vss 1f  $ wire estimate
cy y vss 1f  $ wire estimate
cqb qb vss 2f  $ wire estimate
.ends
