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

Every figure below is from the schematic with junction areas and wire estimates, or from the model with parameters measured on it. No block is drawn yet. Each row names its run. "CI of e70fcc2" is `.ci/run` (pytest, then `signoff run signoff/siclo.toml`) on a clean clone of commit e70fcc2, with an empty HOME. Rows still missed stand on `signoff/pending`, each with its reason.

| Row | Limit | tt | ss | ff | Bench and run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at the window bottom (MHz) | at most 600 | 418.9 | 390.6 | 442.5 | ring, CI of e70fcc2 |
| Highest frequency, band 7 at the window top (MHz) | at least 800 | 1184.4 | 1024.3 | 1363.7 | ring, CI of e70fcc2 |
| Least overlap of adjacent bands (%) | at least 5 | 10.93 | 6.12 | 17.90 | ring, CI of e70fcc2 |
| Window margin, band chosen at one temperature and supply extreme and run at the other (mV) | at least 0 | 79.9 | 79.2 | 59.2 | ring, CI of e70fcc2 |
| Integral pump's zero over the window, codes and boost (ps) | within ±10 | 6.31 | 6.98 | 4.49 | pump, CI of e70fcc2 |
| Trim step, largest and smallest (ps) | at most 80, at least 10 | 22.96, 21.08 | 36.63, 34.00 | 14.36, 13.01 | pulse, CI of e70fcc2 |
| Trim margin, worst ratio and window end (ps) | at least 0 | 149.0 | 195.3 | 82.3 | pulse, CI of e70fcc2 |
| Aligning code's distance from 8, ring at N times the reference | at most 4 | 0.78 | 1.30 | 2.17 | pulse, CI of e70fcc2 |
| Injection strength beta, slope at the neutral point | 0.25 to 0.35 | 0.197 | 0.183 | 0.292 | pulse, CI of e70fcc2 |
| Divider slips over 17 pulse positions | 0 | 0 | 0 | 0 | pulse, count of the next commit on the sweeps of the CI of e70fcc2 (see below) |
| Fallback bandwidth, worst ratio and window end (MHz) | 1.2 to 3.0 | 3.161 | 2.290 | 4.637 | model, CI of e70fcc2 |
| Fallback phase margin (°) | at least 55 | 67.46 | 68.93 | 64.91 | model, CI of e70fcc2 |
| Injected jitter, 10 kHz to 25 MHz, estimate (ps rms) | at most 9 | 27.7 | 32.4 | 22.9 | model, CI of e70fcc2 |
| Fallback jitter, 10 kHz to 25 MHz, estimate (ps rms) | at most 14 | 48.9 | 59.2 | 41.6 | model, CI of e70fcc2 |
| Lock from reset, RTL sequence against the model (µs) | at most 20 | 10.56 | 11.20 | 10.40 | model, CI of e70fcc2 |
| Injected lock error, last 20 cycles of the settling run (ps) | at most 25 | 4.92 | 7.17 | 3.25 | loop, settling run, hand runs of commit a577827 with the fitted divider of 163975c (see below) |
| Drift of the settling run, last 16 cycles (ps a cycle) | at most 0.1 | 0.067 | 0.135, unsettled after 60 cycles | 0.021 | loop, settling run, the same runs |
| Transistor run, largest error over its last 8 cycles (ps) | at most 25 | 2.79 | 6.01 | 4.63 | loop, transistor run from the settled state, the same runs |
| Transistor run, fb periods without 16 ring periods | 0 | 0 | 0 | 0 | loop, the same runs |
| Reference spur at 800 MHz, injected (dBc) | at most −30 | −53.05 | −42.34 | −43.83 | loop, the same runs |
| Power at 800 MHz, injected (mW) | at most 12 at tt | 5.985 | 6.176 | 5.975 | loop, the same runs |
| Transistor loop against the model after a 50 ps step (%) | at most 20 | 2.9 | 12.0 | 14.2 | loop, the same runs |
| Fallback loop against the model after a 50 ps step (%) | at most 20 | 17.1 | 35.7 before the primed start, 30.6 after | 10.5 | fallback, hand runs of commit 2de2574 at tt and ss and a577827 at ff (see below) |
| Quadrature spacing error, no mismatch (°) | at most 4 | 0.407 | 0.527 | 0.217 | quad, CI of e70fcc2 |
| Quadrature spacing error, 25 mismatch samples at tt (°) | at most 4 | 28.77 worst, 22 above 4 | | | quad, CI of e70fcc2 |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 6, 0 | 1, 31, 0 | | | logic, CI of e70fcc2 |

The CI run of e70fcc2 ended in SIGNOFF FAIL on one row, divider_slips at tt, which read 2. The record shows no slip: every fb period of that sweep is twelve ring periods long, and the two miscounted periods (11 and 13) add up to 24. The count read clk0 edges between fb edges that sat within 1 to 3 ps of a clk0 edge. The next commit counts from boundaries half a ring period away from fb's own edge, which reads 0 at every corner from the same saved sweeps (design note on the divider count).

The loop and fallback rows come from runs outside CI. Each is `signoff sim signoff/siclo.toml loop --corner C` (or `fallback`) on commit a577827, in a scratch copy of the configuration whose time-out for that bench was raised so that it could finish, and the loop runs carry the fitted divider of commit 163975c. In CI both benches stop at the plan's cap of 24 minutes a bench, so CI gives no loop or fallback figure until their cost comes down, and every loop row stands on the pending list with these figures.

- The settling runs settle near the pump's zero (−3.9, −5.3 and −2.9 ps at tt, ss and ff) since the fitted divider drives fb through the kit buffer of the transistor divider. Its behavioural output had moved the pump's zero by 34 ps (design note on the fitted divider's fb drive).
- At ss the slow tail still moved by 0.135 ps a cycle after 60 cycles. The bench now continues an unsettled run 15 cycles at a time up to 90.
- The transistor runs start from the settled state. In these loop runs the first comparison still read 20 to 50 ps off the settled error, because the replica's first edge after the held-off search came late. Every transistor run now starts with a short pulse on the reference that primes the replica, and the fallback runs at tt and ss of commit 2de2574 then start within 3.7 ps of the pump's zero (design note on the first reference edge of a transistor run). The loop bench was rerun at tt with the prime and the governed settling deck (commit 1359b6d, its time-out raised in a scratch copy of the configuration) and met every loop row at tt: lock_error_ps 5.13, drift 0.074 ps a cycle, transistor_error_ps 2.76, no count errors, −53.02 dBc, 5.985 mW and step_error_pct 18.1, in 54.2 CPU minutes. In injected mode its first comparison read 42.6 ps off, and the second 0.5 ps off (doc/attempts, model agreement).
- At ff calibration reached code 3, past the codes around the prediction (6.58), so the bench now measures the trim delay of every code that the walk reaches (design note on the calibration walk past the predicted trim codes).

The logic bench's one failing case is frequency_step, a 30 % step after injected lock. The fallback loop then holds the count with vi at its limit, calibration runs to code 15 and ends in cal_fail, so the band never steps. It stays in the bench as a listed miss (doc/attempts, logic bench) until the vi monitor is built.

Jitter figures are estimates. ngspice has no periodic noise analysis, so the model combines the ring's ISF from charge kicks in a transient with .noise densities of each block at its operating point. Each estimate uses single-sideband L(f) and σ_t = √(2∫L df) / (2π f_out) over 10 kHz to 25 MHz, counts every output edge of the reference cycle, and takes beta as measured at the corner. At the worst injected point (N 12, window bottom) the bias and V-to-I give 27.5, 32.1 and 22.8 ps at tt, ss and ff, the band mirror 0.9, 1.3 and 0.8 ps, R_P and the proportional pump 3.0, 3.4 and 2.6 ps, and the ring 0.7 ps (`make model` at each corner on commits bf8fd5b, 0958ea1 and 392ed29). `doc/phase_noise.png` is an older split (`make jitter MODE=inject CORNER=tt`, working tree of commit 0c77ab4) and has not been made again.

The model bench also prints the injected loop's slow mode: 18.3, 22.1 and 17.9 cycles at tt, ss and ff at the boost of 3.9 measured in cp_int, against 10, and the boost that would bring it to 10 cycles, 6.2, 7.0 and 6.3 (CI of e70fcc2; doc/attempts, slow mode).

CPU minutes by bench and corner. "CI of c86d82a" is `.ci/run` on a clean clone of commit c86d82a, with eight simulations at a time on 8 cores, which took 72.6 minutes of wall time. The pulse and model benches also show single-bench runs. In CI the loop and fallback benches stop at the plan's cap of 24 minutes a bench, before their figures, so their runs outside CI are given:

| Bench | tt | ss | ff | Run |
|---|---|---|---|---|
| ring | 5.61 | 4.82 | 5.16 | CI of c86d82a |
| pump | 3.39 | 3.96 | 4.09 | CI of c86d82a |
| quad | 0.48, and 11.15 for the 25 mismatch samples | 0.33 | 0.89 | CI of c86d82a |
| pulse | 18.94 in CI; 17.48 alone, about 10.6 at the load of the run before it (11.63) | 19.78 in CI; 22.09 alone | 22.00 in CI; 12.53 alone | `signoff sim`, commit fe0536e, on a machine running seven other simulations; CPU by step in the design note on the pulse bench's CPU |
| model | 15.16 in CI; 8.24 alone | 13.88 in CI; 13.75 alone | 14.39 in CI; 14.38 alone | CI of c86d82a, and `signoff sim`, commit a3b708b at tt on a quiet machine and at ss on a loaded one, f7305f3 at ff; CPU by step in the design note on the model bench's CPU |
| loop | 114.2: presets 22.8, settling fit and run 67.1, transistor run 18.3; 54.2 at 1359b6d: 14.6, 21.2 and 13.0 | 108.7: 24.1, 61.1 and 17.4 | 112.6: 24.1, 54.1 and 26.7 | hand runs of a577827 with the fitted divider of 163975c, and of 1359b6d at tt |
| fallback | 37.9: presets 4.1, free run 6.2, transistor run 27.6; 46.3 primed | 41.1; 48.4 primed | 41.6 | hand runs of a577827, and of 2de2574 with the primed replica on a loaded machine |
| logic | 1.21 | | | CI of c86d82a |

The whole CI run of c86d82a took about 342 CPU minutes against 200: 145 in the benches that finished, 144 in the six loop and fallback runs stopped at their time-outs, and 53 in the faults (pending row cpu-shares). The fitted settling deck keeps its 609 transistors, and the pulse generator needs a 10 ps step around its edges. The deck now takes that step only in windows around each reference and fb edge and 50 ps elsewhere, which cuts its time points to about a third. At tt the settling step (fit and 60-cycle run) then took 26.0 CPU minutes on a loaded machine, against 67.1 in the hand run above, and read lock_error_ps 5.13, a drift of 0.073 ps a cycle and a final error of −4.08 ps (`settling_run` from the tt presets, commit 83d907e; design note on the fitted settling deck). The whole loop bench at tt then took 54.2 CPU minutes against its share of 23. Device bypass and KLU were tried on the whole core and do not help (design note on bypass and KLU).

![tuning](doc/tuning.png)

![lock transient](doc/lock_transient.png)

![phase noise](doc/phase_noise.png)

The tuning plot comes from the ring bench at commit b5435d2 and the lock transient from the tt loop at commit ad28c98, both before the new bias and before the two-run form; `doc/plots.py` makes them.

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

Bench options go on the bench's command line, never in the environment. `OPTIONS` passes them through make, for example `make loop CORNER=ss OPTIONS="--trim-offset 1"`, `OPTIONS="--vi-offset 0.01"` or `OPTIONS="--step-scale 0.5"` to start the loop off its presets or run it at half the time step. `make loop-behavioural` runs the loop bench with every block behavioural (`BLOCKS=ring,vtoi` swaps only those). A signed-off run passes no option.

`make loop` and `make test` install the packages of `requirements.txt` once on a fresh machine, and `make test` shows pytest's progress and then each configuration's sign-off output as it runs.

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
