.subckt bias vdd vss ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid

* VMID DIVIDER
xrtop vdd vmid vss sky130_fd_pr__res_high_po w=0.69 l=134.5 $ 64 kOhm, sets vmid = 0.6 vdd with xrbot
xrbot vmid vss vss sky130_fd_pr__res_high_po w=0.69 l=201.7 $ 96 kOhm, 38 kOhm Thevenin
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.4 pF

* REFERENCE CURRENT
xrref x vss vss sky130_fd_pr__res_high_po w=0.69 l=227 $ 108 kOhm, 10 uA with vmid across it
xpref x pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, long for output resistance

* AMPLIFIER
xninp oa x tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long pair, offset well under 10 mV
xninm pb vmid tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xninp
xpload oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xploadout pb oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpload
xntail tail nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xndiode, 10 uA
xptailcopy nt pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, feeds xndiode
xndiode nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail bias diode
xccomp pb vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, dominant pole of the loop

* START-UP
* xnkick pulls pb down while the tail is dead and lets go once nt has risen.
xpweak kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1 uA
xnsense kick nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the weak pull-up once nt is above threshold
xnkick pb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only has to start the loop

* OUTPUTS
xpout_pg ibn_pg pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 10 uA
xpout_cpi ibn_cpi pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 10 uA
xpout_cpp ibn_cpp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 10 uA
xpout_vtoi ibn_vtoi pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 10 uA

* WIRE
cpb pb vss 5f $ wire estimate, pb runs to every output
cx x vss 1f $ wire estimate
.ends
