.subckt outbuf vdd vss inp inn out

* INPUT PAIR
xn1 x inp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sized as xn2 so both ring nodes see the same gate
xn2 y inn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 120 uA with 1.1 V on its gate, sets the mirror current

* MIRROR LOAD
xp1 y y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ diode, kept small for a fast mirror pole
xp2 x y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1:1 copy, pulls x up against xn1

* OUTPUT INVERTERS
xn3 a x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest load on x
xp3 a x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice xn3 for equal edges
xn4 b a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fanout 3
xp4 b a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice xn4
xn5 out b vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ fanout 3, drives 110 fF
xp5 out b vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7 $ twice xn5

* WIRE
cx x vss 1f $ wire estimate
cy y vss 1f $ wire estimate
ca a vss 1f $ wire estimate
cb b vss 2f $ wire estimate
.ends
