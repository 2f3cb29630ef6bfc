.subckt vtoi vdd vss vi vp vmid ibn vi_rst vbp

* TAIL BIAS
* xndiode is diode-connected through xnfollow, whose gate is on vmid, so its drain sits where
* the tails' drains sit. The tails then keep their current while vmid follows the supply.
xndiode tailref ibn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ takes the 10 uA from bias, L = 4 um as the tails
xnfollow ibn vmid tailref vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ input density, so tailref follows sia as vmid moves
xntailia sia ibn vss vss sky130_fd_pr__nfet_01v8 w=144 l=4 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ 4.5 times xndiode, 45 uA, long so that I_0 holds while vmid follows the supply
xntailib sib ibn vss vss sky130_fd_pr__nfet_01v8 w=144 l=4 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ as xntailia
xntailpa spa ibn vss vss sky130_fd_pr__nfet_01v8 w=144 l=4 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ as xntailia
xntailpb spb ibn vss vss sky130_fd_pr__nfet_01v8 w=144 l=4 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ as xntailia

* VI INPUT
xnini vbp vi sia vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt and wide, so its tail stays saturated at the window bottom at ss
xnrefi dump vmid sib vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xnini
xrdegi sia sib vss sky130_fd_pr__res_high_po w=0.69 l=15 $ 7.2 kOhm, sets gm to about 1.0 I_0 per volt at 27 C

* VP INPUT
xninp vbp vp spa vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xnini
xnrefp dump vmid spb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xnini
xrdegp spa spb vss sky130_fd_pr__res_high_po w=0.69 l=15 $ as xrdegi, equal gm on both inputs

* OUTPUT
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.6 of a ring unit, same L
xpdump dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the drain voltage of the vbp side

* WIRE
cvbp vbp vss 20f $ wire estimate, vbp runs to the ring
ctailref tailref vss 1f $ wire estimate
csia sia vss 1f $ wire estimate
csib sib vss 1f $ wire estimate
cspa spa vss 1f $ wire estimate
cspb spb vss 1f $ wire estimate
.ends
