.subckt pfd vdd vss ref_pfd fb up upb dn dnb

* STATE FLIP-FLOPS
xtie vss vss vdd vdd high tielow sky130_fd_sc_hd__conb_1
xfup ref_pfd high rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xfdn fb high rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* RESET PATH
* The flip-flops' own reset-to-output delay already holds both outputs high
* for about 290 ps at tt, so a single nand drives the resets.
xboth qup qdn vss vss vdd vdd rstb sky130_fd_sc_hd__nand2_1

* UP STEERING LATCH
* Each switch pair is driven make before break: the switch that closes always turns on before
* its partner turns off, so the current source's drain never floats and stores no charge. The
* two halves of a latch are identical, so the pulse width a pump sees does not depend on where
* its switches' thresholds sit.
xup_inv_p qupn qup vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ complement of qup for the latch
xup_inv_n qupn qup vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pmos
xup_x_pa up_x_pm qup vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pair, 1.5x the inverter pmos
xup_x_pb up_x_i up up_x_pm vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xup_x_pa
xup_x_na up_x_i qup vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the inverter nmos
xup_x_nb up_x_i up vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xup_x_na
xup_y_pa up_y_pm qupn vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same gate as the x half
xup_y_pb up_y_i upb up_y_pm vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same gate as the x half
xup_y_na up_y_i qupn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same gate as the x half
xup_y_nb up_y_i upb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same gate as the x half

* UP DRIVERS
xup_x_ap up_x_m up_x_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ first buffer stage, fanout of about 3
xup_x_an up_x_m up_x_i vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pmos
xup_x_bp upb up_x_m vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives both pumps' up switch gates and 10 fF of wire
xup_x_bn upb up_x_m vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half the pmos
xup_y_ap up_y_m up_y_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the x half
xup_y_an up_y_m up_y_i vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the x half
xup_y_bp up up_y_m vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ same as the x half
xup_y_bn up up_y_m vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as the x half

* DN STEERING LATCH
* The same latch, inverted once more at the output, so that dn and dnb never go low together.
xdn_inv_p qdnn qdn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the up latch
xdn_inv_n qdnn qdn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the up latch
xdn_x_pa dn_x_pm qdn vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as the up latch
xdn_x_pb dn_x_i dn_y dn_x_pm vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as the up latch
xdn_x_na dn_x_i qdn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the up latch
xdn_x_nb dn_x_i dn_y vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the up latch
xdn_y_pa dn_y_pm qdnn vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as the up latch
xdn_y_pb dn_y_i dn_x dn_y_pm vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as the up latch
xdn_y_na dn_y_i qdnn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the up latch
xdn_y_nb dn_y_i dn_x vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the up latch

* DOWN DRIVERS
xdn_x_ap dn_x_m dn_x_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the up buffers
xdn_x_an dn_x_m dn_x_i vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the up buffers
xdn_x_bp dn_x dn_x_m vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inner stage, loads only the latch and the output inverter
xdn_x_bn dn_x dn_x_m vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pmos
xdn_x_cp dn dn_x vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives both pumps' dn switch gates and 10 fF of wire
xdn_x_cn dn dn_x vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half the pmos
xdn_y_ap dn_y_m dn_y_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the x half
xdn_y_an dn_y_m dn_y_i vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the x half
xdn_y_bp dn_y dn_y_m vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the x half
xdn_y_bn dn_y dn_y_m vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the x half
xdn_y_cp dnb dn_y vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the x half
xdn_y_cn dnb dn_y vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the x half

* WIRING
cqup qup vss 2f  $ wire estimate
cqdn qdn vss 2f  $ wire estimate
crstb rstb vss 3f  $ wire estimate, reaches both flip-flops
cupx up_x_i vss 1f  $ wire estimate
cupy up_y_i vss 1f  $ wire estimate
cdnx dn_x_i vss 1f  $ wire estimate
cdny dn_y_i vss 1f  $ wire estimate
.ends
