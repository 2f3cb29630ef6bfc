.subckt bias vdd vss ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid

* VMID DIVIDER
xrtop vdd vmid vss sky130_fd_pr__res_high_po w=0.69 l=134.5 $ 64 kOhm, sets vmid = 0.6 vdd with xrbot
xrbot vmid vss vss sky130_fd_pr__res_high_po w=0.69 l=201.7 $ 96 kOhm, 38 kOhm Thevenin
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.4 pF

* POLY REFERENCE FOR PULSEGEN AND THE PUMPS
* This branch sets vmid across a poly resistor on purpose, so that the pulse width follows poly
* times gate capacitance. Its supply and temperature drift are not wanted in the V-to-I, which
* has its own core below.
xrref x vss vss sky130_fd_pr__res_high_po w=0.69 l=227 $ 108 kOhm, 10 uA with vmid across it
xpref x pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, long for output resistance
xninp oa x tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long pair, offset well under 10 mV
xninm pb vmid tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xninp
xpload oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xploadout pb oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpload
xntail tail nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xndiode, 10 uA
xptailcopy nt pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, feeds xndiode
xndiode nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail bias diode
xccomp pb vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, dominant pole of the loop

* POLY REFERENCE START-UP
xpweak kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1 uA
xnsense kick nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the weak pull-up once nt is above threshold
xnkick pb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only has to start the loop

* POLY REFERENCE OUTPUTS
xpout_pg ibn_pg pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 10 uA

* V-TO-I CORE
* Each branch carries Vt ln 8 / R1 through the emitters plus Veb / R2 through xrctat, a PTAT
* current with about an eighth of CTAT current at 27 C. The mix rises about 35% from -40 to
* 105 C, which is what holds the ring's frequency at fixed vi - vmid. Both branch nodes sit at
* the same voltage, so the two sources cancel each other's output conductance and the current
* moves by about 0.02% from 1.71 to 1.89 V.
xq1 vss vss emitter1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter
* A unit array is written as one instance with m for its current and mult for its mismatch,
* and is drawn as that many units.
xq2 vss vss emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8 $ eight units, same device as xq1
xrptat source2 emitter2 vss sky130_fd_pr__res_high_po w=0.69 l=25 $ R1, about 12 kOhm for 4.4 uA of PTAT current
xrctat1 emitter1 vss vss sky130_fd_pr__res_high_po w=0.35 l=1250 $ R2, about 1.2 MOhm, CTAT share
xrctat2 source2 vss vss sky130_fd_pr__res_high_po w=0.35 l=1250 $ as xrctat1
xpcore1 emitter1 core_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA, lvt for headroom over Veb at -40 C
xpcore2 source2 core_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpcore1

* V-TO-I CORE AMPLIFIER
* The load devices run at the core's current density, so the amplifier's output rests at the
* core gate voltage with no systematic offset over corners.
xnampb core_load source2 core_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, inputs sit at 0.58 V when hot
xnampa core_gate emitter1 core_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xnampb
xpampl core_load core_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpcore1
xpampo core_gate core_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpcore1
xnamptail core_tail core_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xpampcopy core_bias core_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two core units
xnampdiode core_bias core_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xnamptail
xccore core_gate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, dominant pole

* V-TO-I CORE START-UP
* xnkickcore pulls core_gate down until emitter1 carries current. The sense device is lvt so
* that it still holds the kick off at 105 C, where emitter1 is only 0.58 V.
xpweakcore kickcore vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1 uA
xnsensecore kickcore emitter1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and wide
xnkickcore core_gate kickcore vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only has to start the loop

* OUTPUTS
xpout_vtoi ibn_vtoi core_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two core units, 10 uA at 27 C

* PUMP OUTPUTS
* Each pump takes half its current from the core and half from the poly reference. Both are set
* by poly like R_P, so R_P I_P holds over process and I_I / I_P stays fixed. The core alone put
* R_P I_P at 0.385 V at ss and 0.269 V at ff, outside 0.33 V +-15 %, while the poly branch moves
* the other way with temperature, and the half and half mix keeps part of the core's rise.
xpout_cpi_core ibn_cpi core_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one core unit, 5 uA at 27 C
xpout_cpi_poly ibn_cpi pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a poly unit, 5 uA
xpout_cpp_core ibn_cpp core_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpout_cpi_core
xpout_cpp_poly ibn_cpp pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpout_cpi_poly

* WIRE
cpb pb vss 5f $ wire estimate, pb runs to three outputs
cx x vss 1f $ wire estimate
ccoregate core_gate vss 5f $ wire estimate, core_gate runs to three outputs
cemitter1 emitter1 vss 2f $ wire estimate
csource2 source2 vss 2f $ wire estimate
.ends
