.subckt pfd vdd vss ref_pfd fb up upb dn dnb

* STATE FLIP-FLOPS
xtie vss vss vdd vdd high tielow sky130_fd_sc_hd__conb_1
xfup ref_pfd high rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xfdn fb high rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* RESET PATH
* The flip-flops' own reset-to-output delay already holds both outputs high
* for about 270 ps at tt, so a single nand drives the resets.
xboth qup qdn vss vss vdd vdd rstb sky130_fd_sc_hd__nand2_1

* UP DRIVERS
xupa qupn qup vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2x nmos, light internal load
xupb qupn qup vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, loads the flip-flop output lightly
xupc up qupn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives 20 fF of switch gates and wire
xupd up qupn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pmos
xupe quppass vdd qup vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pass gate, matches the first inverter delay
xupf quppass vss qup vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, pmos half
xupg upb quppass vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the up driver
xuph upb quppass vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the up driver
xupi up upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak latch pulls the two crossings together
xupj up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak latch
xupk upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak latch
xupl upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak latch

* DOWN DRIVERS
xdna qdnn qdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the up drivers
xdnb qdnn qdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the up drivers
xdnc dn qdnn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the up drivers
xdnd dn qdnn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the up drivers
xdne qdnpass vdd qdn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the up drivers
xdnf qdnpass vss qdn vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the up drivers
xdng dnb qdnpass vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the up drivers
xdnh dnb qdnpass vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the up drivers
xdni dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the up drivers
xdnj dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the up drivers
xdnk dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the up drivers
xdnl dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the up drivers

* WIRING
cqup qup vss 2f  $ wire estimate
cqdn qdn vss 2f  $ wire estimate
crstb rstb vss 3f  $ wire estimate, reaches both flip-flops
.ends
