.subckt vtoi vdd vss vi vp vmid ibn vbp

* TAIL BIAS
xndiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the 10 uA from bias
xntailia sia ibn vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 4.5 times xndiode, 45 uA
xntailib sib ibn vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ as xntailia
xntailpa spa ibn vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ as xntailia
xntailpb spb ibn vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ as xntailia

* VI INPUT
xnini vbp vi sia vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt and wide, so its tail stays saturated at the window bottom at ss
xnrefi dump vmid sib vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xnini
xrdegi sia sib vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 8.6 kOhm, sets gm to 0.87 I_0 per volt

* VP INPUT
xninp vbp vp spa vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xnini
xnrefp dump vmid spb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xnini
xrdegp spa spb vss sky130_fd_pr__res_high_po w=0.69 l=18 $ as xrdegi, equal gm on both inputs

* OUTPUT
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.6 of a ring unit, same L
xpdump dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the drain voltage of the vbp side

* WIRE
cvbp vbp vss 20f $ wire estimate, vbp runs to the ring
csia sia vss 1f $ wire estimate
csib sib vss 1f $ wire estimate
cspa spa vss 1f $ wire estimate
cspb spb vss 1f $ wire estimate
.ends
