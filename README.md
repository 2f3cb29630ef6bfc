# SICLO

SICLO is the clock generator of a DRAM interface PHY on SKY130. It multiplies a 50 MHz reference by 12, 14 or 16 with a four-stage pseudo-differential ring and delivers 600, 700 or 800 MHz on two outputs a quarter cycle apart (clk0 and clk90), from 1.8 V ±5 % over −40 to 105 °C.

Two mechanisms hold the ring. Once per reference cycle a 250 ps pulse, derived from the reference, shorts the differential outputs of ring stage 1 and pulls the ring's crossing onto the pulse, which resets the phase error that the ring has accumulated. A charge-pump PLL with separate integral and proportional pumps keeps the ring's free-running frequency at N times the reference, so the pulse lands on the crossing that the ring would have made anyway. With the pulse off the same PLL runs alone, and this fallback mode is used during start-up and after a loss of lock.

## Block diagram

```
        +--------------------------- pulsegen ---------------------------+
ref --->| ref buffer -+-> trim[3:0] -> pulse former -> inj_en gate -----> inj -------------+
        |             +-> replica of pulse and divider paths ----------> ref_pfd ----+    |
        |                 (ring-stage copy on a follower of vr) <------- vr ---------|-+  |
        +----------------------------------------------------------------+           | |  v
                                                                                     | | +-------+ p0/n0 -> outbuf -> clk0
  fb ----------------------------+   +-----+ up/dn +---------+ vi  +------+  vbp     | +-| ring  | p1/n1 -> outbuf -> div2 -> divn -> fb
   |                             +-->| pfd |------>| cp_int  |---->| vtoi |--------->|   | 4     | p2/n2 -> outbuf -> clk90
   |           ref_pfd ------------->|     |------>| cp_prop |---->|      |          |   | stage | p3/n3 -> outbuf (dummy)
   |                                 +-----+ up/dn +---------+ vp  +------+          |   +-------+
   |                                               | sense                           |       ^ band[2:0]
   |                                            +-------+ drift                      |       |
   |                                            | drift |------+                     |       |
   v                                            +-------+      v                     |       |
 +-----------------------------------------------------------------------------------------------+
 | siclo_ctrl (reference clock): sequencer and band search, timing calibration, lock and         |
 | loss-of-lock detection, register block  ->  band, trim, icp_i, icp_p, ratio, inj_en, cp_en,   |
 |                                             cpi_hold, vi_rst, drift_rst                       |
 +-----------------------------------------------------------------------------------------------+
 bias feeds every analog block with its currents and vmid.
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, one a file, with the reason for each device size beside it. `circuits/siclo_core.spice` connects them. The control logic is `rtl/siclo_ctrl.sv`. The transistor benches tie its outputs to the values that it holds in the mode they run, and the logic bench runs it against the model.

| Block | Function |
|---|---|
| bias | V-to-I current from two PNP branches (ΔV_BE over a poly resistor, plus V_BE over a second one) held by an amplifier, so that it ignores the supply and tracks the ring over temperature. Pump and pulse currents from a poly branch, and vmid at the centre of the control window |
| pulsegen | Reference buffer, 4-bit switched-load delay trim, pulse former gated by inj_en, and the ref_pfd replica of the pulse and divider paths, whose buffer copy is driven by a sixteenth of a ring stage on a follower of the ring's supply vr |
| pfd | Tri-state PFD of kit flip-flops with a delayed reset |
| cp_int | Integral pump into C_I = 10 pF, four times stronger while inj_en is set, with a replica amplifier that matches dn to up at the output, vi_rst, and cpi_hold steering to sense |
| drift | Sense capacitor and clocked comparator for timing calibration |
| cp_prop | Proportional pump into R_P = 16 kOhm with C_P = 0.6 pF, R_P driven from a local vmid buffer |
| vtoi | Two degenerated inputs summed into I_v = I_0 + gm (vi − vmid) + gm (vp − vmid) |
| ring | Band mirror with weights about 1.12x apart, four current-starved stages, an injection switch on every stage (stage 1 driven), virtual supply vr brought out |
| outbuf | Differential-to-CMOS buffer, one on each stage |
| div2 | TSPC divide-by-2 |
| divn | Static divide by 6, 7 or 8 of kit cells, output fb |

## Control logic

siclo_ctrl runs on the reference clock. After reset it settles, searches the band with vi held at vmid (three binary trials and a fourth on the other band of the bracket), locks in fallback, waits 128 cycles, and calibrates the pulse timing from code 8. In calibration vi is frozen and the integral pump charges the drift sensor for 16 cycles a step. drift = 1 (the pulse lands late) lowers the code and drift = 0 raises it, and the walk stops at the first code where drift changes. At code 0 or 15 it gives up, sets status.cal_fail and stays in fallback. Lock detection sums the count error of successive 32-cycle windows, and two counts of error is a loss of lock, which drops injection and recalibrates. A second loss in the same direction steps the band. Clearing ctrl.inject drops injection in every state and keeps the loop in fallback lock. fb clocks a Gray counter that the reference domain reads through a two-flop synchroniser, whose first flop samples on the falling reference edge because fb's edge sits on the rising one in lock.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | ctrl | 0 run, 1 inject, 3:2 ratio, 4 recal (clears itself), 5 manual | 0x0B |
| 1 | manual | 2:0 band, 7:4 trim, used while ctrl.manual is set | 0x80 |
| 2 to 9 | pump[band] | 2:0 icp_i, 6:4 icp_p | 0x33 |
| 10 | status | 0 lock, 1 injected, 2 cal_fail, 3 lol_seen (write 1 to clear), 6:4 band | read only |
| 11 | trim | 3:0 calibrated code | read only |

Every bench and the model use the pump reset value 0x33 at every corner and ratio.

## Results

Every figure below is from the schematic with junction areas and wire estimates, or from the model with parameters measured on it. No block is drawn yet. The figures come from one CI run, `make test` (pytest, then `signoff run signoff/siclo.toml`) on a clean clone of commit f26f47e, unless a row says otherwise. Rows still missed stand on `signoff/pending`, each with its reason.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at the window bottom (MHz) | at most 600 | 418.9 | 390.6 | 442.5 | ring |
| Highest frequency, band 7 at the window top (MHz) | at least 800 | 1184.4 | 1024.3 | 1363.7 | ring |
| Least overlap of adjacent bands (%) | at least 5 | 10.93 | 6.12 | 17.90 | ring |
| Window margin, band chosen at one temperature and supply extreme and run at the other (mV) | at least 0 | 79.9 | 79.2 | 59.2 | ring |
| Integral pump's zero over the window, codes and boost (ps) | within ±10 | 6.31 | 6.98 | 4.49 | pump |
| Trim step, largest and smallest (ps) | at most 80, at least 10 | 22.96, 21.08 | 36.63, 34.00 | 14.36, 13.01 | pulse |
| Trim margin, worst ratio and window end (ps) | at least 0 | 144.8 | 204.1 | 6.8 | pulse |
| Aligning code's distance from 8 | at most 4 | 1.58 | 1.04 | 6.48 | pulse |
| Injection strength beta (pulse sweep) | 0.25 to 0.35 | 0.169 | 0.172 | 0.284 | pulse |
| Divider slips over 17 pulse positions | 0 | 0 | 0 | 0 | pulse |
| Fallback bandwidth, worst ratio and window end (MHz) | 1.2 to 3.0 | 3.473 | 5.599 | 4.763 | model |
| Fallback phase margin (°) | at least 55 | 66.38 | 60.22 | 64.34 | model |
| Injected jitter, 10 kHz to 25 MHz, estimate (ps rms) | at most 9 | 22.6 | 34.1 | 20.0 | model |
| Fallback jitter, 10 kHz to 25 MHz, estimate (ps rms) | at most 14 | 47.6 | 64.8 | 38.1 | model |
| Lock from reset, RTL sequence against the model (µs) | at most 20 | 12.00 | 12.64 | 11.36 | model |
| Injected lock error, last 20 cycles, 800 MHz (ps) | at most 25 | 12.87 | 22.71 | 12.14 | loop |
| Reference spur at 800 MHz, injected (dBc) | at most −30 | −61.89 | −45.24 | −47.32 | loop |
| Power at 800 MHz, injected (mW) | at most 12 at tt | 5.986 | 6.177 | 5.975 | loop |
| Transistor loop against the model after a phase step (%) | at most 20 | 7.0 | 8.8 | 9.3 | loop |
| Fallback loop against the model after a phase step (%) | at most 20 | 8.2 | 13.0 | 16.3 | fallback |
| Quadrature spacing error, no mismatch (°), run of df69f67 | at most 4 | 0.407 | 0.527 | 0.217 | quad |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 6, 0 | 1, 19, 0 | | | logic |

The logic bench's one failing case is frequency_step, a 30 % step after injected lock. The fallback loop then holds the count with vi at its limit, calibration runs to code 15 and ends in cal_fail, so the band never steps. It stays in the bench as a listed miss (doc/attempts, logic bench).

Jitter figures are estimates. ngspice has no periodic noise analysis, so the model combines the ring's ISF from charge kicks in a transient with .noise densities of each block at its operating point. Each estimate uses single-sideband L(f) and σ_t = √(2∫L df) / (2π f_out) over 10 kHz to 25 MHz. The new bias core and the V-to-I dominate them, and `doc/phase_noise.png` shows the estimate by source (`make jitter MODE=inject CORNER=tt`, on the working tree of commit 0c77ab4).

The model bench also prints the injected loop's slow mode: 20.5, 29.0 and 14.6 cycles at tt, ss and ff at the boost of 3.9 measured in cp_int, against 10. A stronger boost did not fit the single pump path's headroom at ss (doc/attempts, slow mode).

CPU minutes by bench and corner in the same run:

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 2.09 | 1.88 | 2.17 |
| pump | 1.01 | 1.02 | 1.39 |
| pulse | 8.86 | 8.72 | 9.59 |
| model | 3.72 | 3.48 | 4.07 |
| loop | 30.79 | 30.92 | 31.74 |
| fallback | 22.39 | 22.12 | 21.74 |
| logic | 0.20 | | |

The benches took 207.9 CPU minutes and the three faults (the ring bench, the model bench and two logic cases, rerun at every corner where they have corners) about 17 more, so the whole run is over its 200 CPU minutes. The loop and fallback benches are over their shares of 24 and 14 minutes a corner and the pulse bench over its 6 (pending row cpu-shares). The run took 44 minutes of wall time on 8 cores. The quad bench was added after this run. In the CI run of commit df69f67, on the same circuits, it read quad_error_deg 0.407, 0.527 and 0.217 at tt, ss and ff in 0.15 to 0.28 CPU minutes a corner, and its 25 mismatch samples at tt read 1.87 to 28.77 degrees (22 above 4) in 5.3 CPU minutes in all. The ring's own stage 0 to stage 2 spacing stays within 0.52 degrees in those samples (ring_error_deg), so the output buffers cause the error (pending row quadrature_mismatch). That run gave the same loop, pulse and model figures as the table, its benches took 222 CPU minutes with other runs on the machine, and it ended in SIGNOFF OPEN after 48 minutes.

![tuning](doc/tuning.png)

![lock transient](doc/lock_transient.png)

![phase noise](doc/phase_noise.png)

The injected runs settle within 6 to 11 cycles, but their tails still drift by 0.28, 0.55 and 0.29 ps a cycle, so the loop bench marks each run unsettled and its lock_error_ps is not yet the loop's final figure (pending row loop-unsettled). The tuning plot comes from the ring bench at commit b5435d2 and the lock transient from the tt loop at commit ad28c98, both before the new bias; `doc/plots.py` makes them.

## Commands

The project needs ngspice 45, Icarus Verilog, Yosys with read_slang, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with the packages in `requirements.txt` (cocotb among them), and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

```
make loop CORNER=ss MODE=inject   # injected loop on transistors, 800 MHz (MODE=fallback runs the fallback loop)
make ring | quad | pump | pulse | model CORNER=tt   # block benches and the model at one corner
make logic                        # RTL bench around the model, with the reset test
make isf CORNER=ff                # ISF of the transistor ring from charge kicks
make jitter MODE=inject CORNER=tt # phase-noise estimate by source, doc/phase_noise.png
make test                         # pytest, then signoff run on each configuration in signoff/
```

`make loop-behavioural` runs the loop bench with every block behavioural (`BLOCKS=ring,vtoi` swaps only those). `LOOP_VI_OFFSET=0.01`, `LOOP_TRIM_OFFSET=1` and `LOOP_STEP_SCALE=0.5` start the loop off its presets or run it at half the time step.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | The analog blocks and siclo_core |
| rtl/ | siclo_ctrl |
| benches/ | Block decks, the command benches (pulse, model, loop, fallback, logic, isf, jitter) and the behavioural blocks |
| siclo/ | Waveform reading, measurements, the session runner, the model, the cycle-level plant, ISF and noise, the logic runner and the register reset table |
| faults/ | Deliberate test bugs, applied by signoff to a copy |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table, design notes and recorded attempts |
