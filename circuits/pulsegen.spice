.subckt pulsegen vdd vss ref trim0 trim1 trim2 trim3 inj_en ibn vr inj ref_pfd

* BIAS TERMINATION
xdiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long diode, about 0.89 V at 10 uA
* Without this capacitor the replica ramp kicks the mirror gates through their
* overlap capacitance and the pulse width moves by 70 ps over the trim codes.
xcbias ibn vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF

* REFERENCE BUFFER
xpref1 refa ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos
xnref1 refa ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small input gate for the 50 Ohm line
xpref2 refb refa vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 2x nmos
xnref2 refb refa vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ fanout 2, drives both trim stages and the reset

* DELAY TRIM
* Two more inverters after the trim keep the edge at td sharp at every code,
* because the ramp start and the leading-edge path sense td at different thresholds.
* A unit switched off while tn is high keeps its charge, and the next falling
* edge pulls its bottom plate below ground, so the first pulse after a code
* change can be up to 70 ps off. Codes must be held for a reference cycle.
xpdrv tn refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos
xndrv tn refb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ sets the trim step with the unit load
xc1 tn sw1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 0
xs1 sw1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ switch, 2x minimum to keep its rc under 10 ps
xc2 tn sw2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 1
xs2 sw2 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc3 tn sw3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 1
xs3 sw3 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc4 tn sw4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 2
xs4 sw4 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc5 tn sw5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 2
xs5 sw5 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc6 tn sw6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 2
xs6 sw6 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc7 tn sw7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 2
xs7 sw7 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc8 tn sw8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 3
xs8 sw8 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc9 tn sw9 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 3
xs9 sw9 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc10 tn sw10 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 3
xs10 sw10 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc11 tn sw11 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 3
xs11 sw11 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc12 tn sw12 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 3
xs12 sw12 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc13 tn sw13 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 3
xs13 sw13 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc14 tn sw14 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 3
xs14 sw14 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xc15 tn sw15 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ unit load, bit 3
xs15 sw15 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xpres edge tn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos
xnres edge tn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ restores the slow tn edge
xpsha edgeb edge vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos
xnsha edgeb edge vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ sharpens the edge before the pulse former
xpshb td edgeb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos
xnshb td edgeb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xnsha
ctn tn vss 3f  $ wire estimate

* PULSE FORMER
* The pulse ends when a ramp made by a mirror of ibn reaches the threshold
* of xpthr, so its width follows ibn and the ramp capacitor.
* The ramp capacitor is a gate rather than MIM. ibn follows the poly resistor,
* and a MIM ramp made the width follow poly times MIM, which spreads far more
* over corners than poly times gate oxide.
* Six inverters hold back the leading edge. Their delay grows at ss along with
* the ramp time, which takes out most of the ss to ff spread that ibn leaves.
* xidle carries the mirror current between pulses and lets go only after
* xstart has taken it. The tail then never falls, so the ramp starts without a
* charge-sharing step that would change with the trimmed edge's shape.
xlead1 td vss vss vdd vdd lead1 sky130_fd_sc_hd__inv_1
xlead2 lead1 vss vss vdd vdd lead2 sky130_fd_sc_hd__inv_1
xlead3 lead2 vss vss vdd vdd lead3 sky130_fd_sc_hd__inv_1
xlead4 lead3 vss vss vdd vdd lead4 sky130_fd_sc_hd__inv_1
xlead5 lead4 vss vss vdd vdd lead5 sky130_fd_sc_hd__inv_1
xlead6 lead5 vss vss vdd vdd lead sky130_fd_sc_hd__inv_1
xpre ramp td vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharges the ramp while ref is low
xstart ramp td tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ steers the mirror onto the ramp on the rising edge
xidle vdd lead1 tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xstart
* A unit array is written as one instance with m for its current and mult for its mismatch,
* and is drawn as that many units.
xmir tail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ 4 copies of the diode, 40 uA
xcramp vss ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.95 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 8 fF, sets the width with the mirror current
xpthr trail ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos
xnthr trail ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, threshold near vdd/2
xtrail trail vss vss vdd vdd trailb sky130_fd_sc_hd__inv_1
xgate lead trailb inj_en vss vss vdd vdd pulseb sky130_fd_sc_hd__nand3_2  $ a nand3_1 left a runt pulse at ss
xpinj inj pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2x nmos
xninj inj pulseb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives 15 fF of switch gate and 20 fF of wire
cramp ramp vss 2f  $ wire estimate
ctail tail vss 1f  $ wire estimate
clead lead vss 1f  $ wire estimate
cpulseb pulseb vss 2f  $ wire estimate

* REPLICA TRIM AT CODE 8
xpdrvr tnr refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as the pulse path
xndrvr tnr refb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the pulse path
xcr1 tnr swr1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ off, loads as in the pulse path
xsr1 swr1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr2 tnr swr2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ off, loads as in the pulse path
xsr2 swr2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr3 tnr swr3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ off, loads as in the pulse path
xsr3 swr3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr4 tnr swr4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ off, loads as in the pulse path
xsr4 swr4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr5 tnr swr5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ off, loads as in the pulse path
xsr5 swr5 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr6 tnr swr6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ off, loads as in the pulse path
xsr6 swr6 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr7 tnr swr7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ off, loads as in the pulse path
xsr7 swr7 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr8 tnr swr8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ code 8 load
xsr8 swr8 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr9 tnr swr9 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ code 8 load
xsr9 swr9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr10 tnr swr10 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ code 8 load
xsr10 swr10 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr11 tnr swr11 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ code 8 load
xsr11 swr11 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr12 tnr swr12 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ code 8 load
xsr12 swr12 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr13 tnr swr13 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ code 8 load
xsr13 swr13 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr14 tnr swr14 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ code 8 load
xsr14 swr14 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xcr15 tnr swr15 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85  $ code 8 load
xsr15 swr15 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xs1
xpresr edger tnr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos
xnresr edger tnr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ restores the slow tn edge
xpshar edgebr edger vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos
xnshar edgebr edger vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ sharpens the edge before the pulse former
xpshbr tdr edgebr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos
xnshbr tdr edgebr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xnsha
ctnr tnr vss 3f  $ wire estimate

* REPLICA OF THE PULSE CENTRE
* The same ramp at four times the current ends at a quarter of the pulse width.
* Two inverters after its threshold drive the stage copy directly, so the copy's
* crossing falls about where the pulse centre does.
xleadr1 tdr vss vss vdd vdd leadr1 sky130_fd_sc_hd__inv_1
xprer rampr tdr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xpre
xstartr rampr tdr tailr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xstart
xidler vdd leadr1 tailr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xidle
xmirr tailr ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ 16 copies, four times the pulse ramp current
xcrampr vss rampr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.95 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xcramp
xpthrr tripr rampr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xpthr
xnthrr tripr rampr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xnthr
xdelayr1 tripr vss vss vdd vdd delayr sky130_fd_sc_hd__inv_1
xdelayr2 delayr vss vss vdd vdd leadr sky130_fd_sc_hd__inv_1
crampr rampr vss 2f  $ wire estimate
ctailr tailr vss 1f  $ wire estimate
* SUPPLY COPY
* A follower holds vrr at the ring's own vr, so the stage copy swings as far as
* the ring does over process, temperature, band and vi. A copy fed from its own
* mirror would switch only twice a reference cycle and charge towards vdd.
xbt btail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ 8 copies of the diode, 80 uA tail, settles vrr within 10 ns
xbin bx vr btail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide for gm, long for matching
xbfb vrr vrr btail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xbin
xbpd bx bx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, keeps bx near vr at 1.71 V so xbin stays saturated
xbpo vrr bx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as xbpd
xcvrr vrr vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ 3 pF, carries the stage copy's edge charge
cbx bx vss 2f  $ wire estimate
cvrr_wire vrr vss 5f  $ wire estimate

* RING STAGE COPY
* A sixteenth of a ring stage at the ring's lengths, with a sixteenth of the next
* stage's gates as its load. rp and rn stand in for p1 and n1. delayr leads leadr
* by one inverter, so rp starts rising just before rn falls.
xrnp rp delayr vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ ring's xnm1p over 16
xrpp rp delayr vrr vrr sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ ring's xpm1p over 16
xrnn rn leadr vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as xrnp
xrpn rn leadr vrr vrr sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xrpp
xrlnp rp rn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ latch, nearest size to a sixteenth
xrlpp rp rn vrr vrr sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ latch, a sixteenth
xrlnn rn rp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xrlnp
xrlpn rn rp vrr vrr sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ as xrlpp
xrsw rp vss rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off, the switch's drains over 16
xrgnp vss rp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ next stage's gate over 16
xrgpp vrr rp vrr vrr sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ next stage's gate over 16
xrgnn vss rn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as xrgnp
xrgpn vrr rn vrr vrr sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xrgpp
crp rp vss 0.3f  $ ring node wire over 16
crn rn vss 0.3f  $ ring node wire over 16

* OUTBUF COPY
xon1 ox rp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as outbuf
xon2 oy rn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as outbuf
xop1 oy oy vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ as outbuf
xop2 ox oy vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ as outbuf
xon3 oa ox vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as outbuf
xop3 oa ox vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as outbuf
xon4 ob oa vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ as outbuf
xop4 ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ as outbuf
xon5 ock ob vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14  $ as outbuf
xop5 ock ob vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7  $ as outbuf
cox ox vss 1f  $ wire estimate
coy oy vss 1f  $ wire estimate
coa oa vss 1f  $ wire estimate
cob ob vss 2f  $ wire estimate
cock ock vss 10f  $ wire estimate, as the divider clock

* TSPC COPY
* y never discharges here, so qb falls on every rising ock like the
* divider's rising output edge, and xtq recharges qb while ock is low.
xt1 tna tqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ as div2
xt2 tx ock tna vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ as div2
xt3 tx tqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as div2
xt4 ty ock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as div2
xt5 ty vss tnb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as div2
xt6 tnb ock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as div2
xt7 tqb ty vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ as div2
xt8 tqb ock tnc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as div2
xt9 tnc ty vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as div2
xtq tqb ock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, restores qb
xt10 tout tqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as div2
xt11 tout tqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as div2
ctx tx vss 1f  $ wire estimate
cty ty vss 1f  $ wire estimate
ctqb tqb vss 2f  $ wire estimate
ctout tout vss 10f  $ wire estimate, as the divider's clock spine

* ALIGNMENT ALLOWANCE
* Without this pair the replica ran 125 to 170 ps short of the aligning delay at
* tt, ss and ff alike. It adds about 133, 186 and 99 ps there.
xpslow tslow tout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos
xnslow tslow tout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, slow into xcslow
xcslow vss tslow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.95 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 8 fF, sets the added delay
xpclk tclk tslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos
xnclk tclk tslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one clock pin
ctslow tslow vss 1f  $ wire estimate
ctclk tclk vss 1f  $ wire estimate

* RETIMING COPY
* The flip-flop is cleared while ref is low, so ref_pfd rises once per
* reference cycle. This needs ref high for at least 3 ns after its rising edge.
xtie vss vss vdd vdd high tielow sky130_fd_sc_hd__conb_1
xclr1 refb vss vss vdd vdd clra sky130_fd_sc_hd__inv_1
xclr2 clra vss vss vdd vdd clrb sky130_fd_sc_hd__inv_1
xretime tclk high clrb vss vss vdd vdd rq sky130_fd_sc_hd__dfrtp_1
xout rq vss vss vdd vdd ref_pfd sky130_fd_sc_hd__buf_2
crq rq vss 1f  $ wire estimate
.ends
