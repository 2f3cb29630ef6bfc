.subckt vtoi vdd vss vi vp vmid ibn vi_rst copy_track vbp

* TAIL BIAS
* xndiode is diode-connected through xnfollow, whose gate is on vmid, so its drain sits where
* the tails' drains sit. The tails then keep their current while vmid follows the supply.
xndiode tailref ibn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ takes the 10 uA from bias, L = 4 um as the tails
xnfollow ibn vmid tailref vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ input density, so tailref follows sia as vmid moves

* TAIL GATE FILTER
* The bias core's noise is mirrored up about 200 times into the ring, so the tail gates are
* filtered near 4 kHz by xrfilter and the sinks' own 19 pF of gate. xnbypass shorts the filter
* while vi_rst is high, so that band search runs on a settled I_0 rather than waiting out the
* 40 us time constant. A MIM capacitor here would slow the bias start-up, since the reference's
* 10 uA must charge the whole line while the bypass is on.
xrfilter ibn tailgate vss sky130_fd_pr__res_high_po w=0.35 l=2100 $ about 2 MOhm
xnbypass ibn vi_rst tailgate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 kOhm against 2 MOhm, small so that its charge moves I_0 by little at turn-off
xntailia sia tailgate vss vss sky130_fd_pr__nfet_01v8 w=288 l=4 ad=83.52 as=83.52 pd=576.58 ps=576.58 $ 9 times xndiode, 90 uA, long so that I_0 holds while vmid follows the supply
xntailib sib tailgate vss vss sky130_fd_pr__nfet_01v8 w=288 l=4 ad=83.52 as=83.52 pd=576.58 ps=576.58 $ as xntailia

* VI INPUT
xnini vbp vi sia vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ lvt and wide, so its tail stays saturated at the window bottom at ss
xnrefi dump vmid sib vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xnini
xrdegi sia sib vss sky130_fd_pr__res_high_po w=0.69 l=15 m=2 mult=2 $ two units, 3.6 kOhm, sets gm to about 1.0 I_0 per volt at 27 C

* FIXED SHARE
xnfixed fixed tailgate vss vss sky130_fd_pr__nfet_01v8 w=260 l=4 ad=75.4 as=75.4 pd=520.58 ps=520.58 $ 82 uA, the share of I_0 outside the two pairs
xnfixedcasc vbp vmid fixed vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ holds the sink's drain where the tails' drains sit

* VP INPUT
* The vp pair's tail is a copy of I_v, so its gm, and K_V on vp, stay a fixed fraction of the
* ring current wherever vi sits. The copy closes a positive loop of gain about 0.05 through vbp.
xpcopy ptail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.5 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ 0.097 of xpdiode, about 18 uA
xnptaildiode ptail ptail vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long for low flicker noise
xnptail spair copygate vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xnptaildiode
xninp vbp vp spair vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion, so gm follows the tail current, short to keep gate area off the vp filter
xnrefp dump vmid spair vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xninp

* COPY GATE FILTER
* The copy's diode and xpcopy are as noisy as the ring, so the tail takes its gate through a
* corner of 5 to 9 kHz. copy_track shorts the filter from reset until fallback settle ends,
* because vi can settle 0.18 V from vmid after band search and a held copy would keep that error
* in K_V on vp. With the bypass on, the diode charges the capacitor with a time constant near 30 ns.
xrcopy ptail copygate vss sky130_fd_pr__res_high_po w=0.35 l=4200 $ about 4 MOhm
xccopy copygate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, with xnptail's gate a corner of 5 to 9 kHz over corners, placed over xrcopy
xncopybypass ptail copy_track copygate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kOhm, small so that its charge moves the copy by 0.2 % at turn-off

* OUTPUT
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1.2 ring units, same L
xpdump dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches the drain voltage of the vbp side

* WIRE
cvbp vbp vss 20f $ wire estimate, vbp runs to the ring
ctailref tailref vss 1f $ wire estimate
csia sia vss 1f $ wire estimate
csib sib vss 1f $ wire estimate
cspair spair vss 1f $ wire estimate
cptail ptail vss 1f $ wire estimate
ccopygate copygate vss 2f $ wire estimate, filter to xnptail
cfixed fixed vss 1f $ wire estimate
ctailgate tailgate vss 5f $ wire estimate, tailgate runs to three sinks
.ends
