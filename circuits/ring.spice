.subckt ring vdd vss vbp band0 band1 band2 inj p0 n0 p1 n1 p2 n2 p3 n3 vr

* BAND MIRROR
xpbase vr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=132.5 l=0.5 ad=38.425 as=38.425 pd=265.58 ps=265.58 $ 5 units of 26.5 um, always on
xpunit0 vr gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=53 l=0.5 ad=15.37 as=15.37 pd=106.58 ps=106.58 $ 2 units, switched by band0
xpunit1 vr gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=106 l=0.5 ad=30.74 as=30.74 pd=212.58 ps=212.58 $ 4 units, switched by band1
xpunit2 vr gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=212 l=0.5 ad=61.48 as=61.48 pd=424.58 ps=424.58 $ 8 units, switched by band2

* BAND SWITCHES
* The units are switched at their gates so that no switch drop reaches the drains.
xnpass0 vbp band0 gate0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, keeps the gate pole of 8 units above 200 MHz
xppass0 vbp bandb0 gate0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, passes vbp near 1 V
xpoff0 gate0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an unused unit off
xnpass1 vbp band1 gate1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, keeps the gate pole of 8 units above 200 MHz
xppass1 vbp bandb1 gate1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, passes vbp near 1 V
xpoff1 gate1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an unused unit off
xnpass2 vbp band2 gate2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, keeps the gate pole of 8 units above 200 MHz
xppass2 vbp bandb2 gate2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, passes vbp near 1 V
xpoff2 gate2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an unused unit off

* BAND INVERTERS
xnband0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum size
xpband0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code
xnband1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum size
xpband1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code
xnband2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum size
xpband2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code

* SUPPLY DECOUPLING
xcvr vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, holds vr over a cycle

* STAGE 0
xnm0p p0 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt, sized for 1.7 mA at 800 MHz
xpm0p p0 n3 vr vr sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt at its shortest L, twice the NMOS
xnm0n n0 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xnm0p
xpm0n n0 p3 vr vr sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as xpm0p
xnx0p p0 n0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ latch, a quarter of the main inverter
xpx0p p0 n0 vr vr sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ latch, a quarter of the main inverter
xnx0n n0 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xnx0p
xpx0n n0 p0 vr vr sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xpx0p
xninj0 p0 vss n0 vss sky130_fd_pr__nfet_01v8 w=0.575 l=0.3 ad=0.1668 as=0.1668 pd=1.73 ps=1.73 $ 5 switch units, as the mirror base, held off
xninj0_0 p0 vss m0_0 vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.3 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 2 switch units in a stack, held off
xnsel0_0 m0_0 band0 n0 vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.3 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ enables the stack with band0
xninj0_1 p0 vss m0_1 vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.3 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ 4 switch units in a stack, held off
xnsel0_1 m0_1 band1 n0 vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.3 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ enables the stack with band1
xninj0_2 p0 vss m0_2 vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.3 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ 8 switch units in a stack, held off
xnsel0_2 m0_2 band2 n0 vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.3 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ enables the stack with band2

* STAGE 1
xnm1p p1 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt, sized for 1.7 mA at 800 MHz
xpm1p p1 p0 vr vr sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt at its shortest L, twice the NMOS
xnm1n n1 n0 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xnm1p
xpm1n n1 n0 vr vr sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as xpm1p
xnx1p p1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ latch, a quarter of the main inverter
xpx1p p1 n1 vr vr sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ latch, a quarter of the main inverter
xnx1n n1 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xnx1p
xpx1n n1 p1 vr vr sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xpx1p
xninj1 p1 inj n1 vss sky130_fd_pr__nfet_01v8 w=0.575 l=0.3 ad=0.1668 as=0.1668 pd=1.73 ps=1.73 $ 5 switch units, as the mirror base
xninj1_0 p1 inj m1_0 vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.3 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 2 switch units in a stack
xnsel1_0 m1_0 band0 n1 vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.3 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ enables the stack with band0
xninj1_1 p1 inj m1_1 vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.3 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ 4 switch units in a stack
xnsel1_1 m1_1 band1 n1 vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.3 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ enables the stack with band1
xninj1_2 p1 inj m1_2 vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.3 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ 8 switch units in a stack
xnsel1_2 m1_2 band2 n1 vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.3 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ enables the stack with band2

* STAGE 2
xnm2p p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt, sized for 1.7 mA at 800 MHz
xpm2p p2 p1 vr vr sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt at its shortest L, twice the NMOS
xnm2n n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xnm2p
xpm2n n2 n1 vr vr sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as xpm2p
xnx2p p2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ latch, a quarter of the main inverter
xpx2p p2 n2 vr vr sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ latch, a quarter of the main inverter
xnx2n n2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xnx2p
xpx2n n2 p2 vr vr sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xpx2p
xninj2 p2 vss n2 vss sky130_fd_pr__nfet_01v8 w=0.575 l=0.3 ad=0.1668 as=0.1668 pd=1.73 ps=1.73 $ 5 switch units, as the mirror base, held off
xninj2_0 p2 vss m2_0 vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.3 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 2 switch units in a stack, held off
xnsel2_0 m2_0 band0 n2 vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.3 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ enables the stack with band0
xninj2_1 p2 vss m2_1 vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.3 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ 4 switch units in a stack, held off
xnsel2_1 m2_1 band1 n2 vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.3 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ enables the stack with band1
xninj2_2 p2 vss m2_2 vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.3 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ 8 switch units in a stack, held off
xnsel2_2 m2_2 band2 n2 vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.3 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ enables the stack with band2

* STAGE 3
xnm3p p3 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt, sized for 1.7 mA at 800 MHz
xpm3p p3 p2 vr vr sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt at its shortest L, twice the NMOS
xnm3n n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xnm3p
xpm3n n3 n2 vr vr sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as xpm3p
xnx3p p3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ latch, a quarter of the main inverter
xpx3p p3 n3 vr vr sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ latch, a quarter of the main inverter
xnx3n n3 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xnx3p
xpx3n n3 p3 vr vr sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xpx3p
xninj3 p3 vss n3 vss sky130_fd_pr__nfet_01v8 w=0.575 l=0.3 ad=0.1668 as=0.1668 pd=1.73 ps=1.73 $ 5 switch units, as the mirror base, held off
xninj3_0 p3 vss m3_0 vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.3 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 2 switch units in a stack, held off
xnsel3_0 m3_0 band0 n3 vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.3 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ enables the stack with band0
xninj3_1 p3 vss m3_1 vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.3 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ 4 switch units in a stack, held off
xnsel3_1 m3_1 band1 n3 vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.3 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ enables the stack with band1
xninj3_2 p3 vss m3_2 vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.3 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ 8 switch units in a stack, held off
xnsel3_2 m3_2 band2 n3 vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.3 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ enables the stack with band2

* WIRE
cp0 p0 vss 5f $ wire estimate
cn0 n0 vss 5f $ wire estimate
cp1 p1 vss 5f $ wire estimate
cn1 n1 vss 5f $ wire estimate
cp2 p2 vss 5f $ wire estimate
cn2 n2 vss 5f $ wire estimate
cp3 p3 vss 5f $ wire estimate
cn3 n3 vss 5f $ wire estimate
cvr vr vss 10f $ wire estimate, vr runs along all four stages
.ends
