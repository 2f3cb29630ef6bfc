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
 |                                             cpi_hold, vi_rst, drift_rst, prop_cut             |
 +-----------------------------------------------------------------------------------------------+
 bias feeds every analog block with its currents and vmid.
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, one a file, with the reason for each device size beside it. `circuits/siclo_core.spice` connects them. The control logic is `rtl/siclo_ctrl.sv`. The transistor benches tie its outputs to the values that it holds in the mode they run, and the logic bench runs it against the model.

| Block | Function |
|---|---|
| bias | V-to-I current from two PNP branches (ΔV_BE over a poly resistor, plus V_BE over a second one) held by an amplifier, so that it ignores the supply and tracks the ring over temperature. Pulse current from a poly branch, pump currents half from that branch and half from the V-to-I core, and vmid at the centre of the control window |
| pulsegen | Reference buffer, 4-bit switched-load delay trim, pulse former gated by inj_en, and the ref_pfd replica of the pulse and divider paths, whose buffer copy is driven by a sixteenth of a ring stage on a follower of the ring's supply vr |
| pfd | Tri-state PFD of kit flip-flops with a delayed reset |
| cp_int | Integral pump into C_I = 12.5 pF (five MIM units of 2.5 pF) with a replica amplifier that matches dn to up at the output, vi_rst, and cpi_hold steering to sense. While inj_en is set a boost branch of its own (low-threshold sources, no cascode, its own replica) adds 13 times the base current |
| drift | Sense capacitor and clocked comparator for timing calibration. The reset ties sense and the comparator's hold capacitor to a follower of vmid, which takes the integral pump's charge while the pump is steered onto sense |
| cp_prop | Proportional pump into R_P = 16 kOhm with C_P = 0.6 pF, R_P driven from a local vmid buffer, its current cut to a quarter while prop_cut is set |
| vtoi | I_v = I_0 + gm_i (vi − vmid) + gm_p (vp − vmid). I_0 and the degenerated vi pair's tails take their gate through a 4 kHz poly filter, shorted while vi_rst is set. The vp pair runs in weak inversion on a copy of I_v, so K_V on vp follows the ring current |
| ring | Band mirror with weights about 1.12x apart, four current-starved stages, an injection switch on every stage (stage 1 driven), virtual supply vr brought out |
| outbuf | Differential-to-CMOS buffer, one on each stage |
| div2 | TSPC divide-by-2 |
| divn | Static divide by 6, 7 or 8 of kit cells, output fb |

## Control logic

siclo_ctrl runs on the reference clock. rst_n clears it at once and is released through a two-flop synchroniser, and every control that leaves it for the analog blocks comes straight from a flip-flop. After reset it settles, searches the band with vi held at vmid (three binary trials and a fourth on the other band of the bracket), locks in fallback when the fb edges of two successive 32-cycle windows together count within one of 64, waits 128 cycles, and calibrates the pulse timing from code 8. In calibration vi is frozen and the integral pump charges the drift sensor for 16 cycles a step. drift = 1 (the pulse lands late) lowers the code and drift = 0 raises it, and the walk stops at the first code where drift changes. At code 0 or 15 it gives up, sets status.cal_fail and stays in fallback. Lock detection sums the count error of successive 32-cycle windows, and two counts of error is a loss of lock, which drops injection and recalibrates. A second loss in the same direction steps the band. Clearing ctrl.inject drops injection in every state and keeps the loop in fallback lock. Manual mode applies the manual band and trim at once. With ctrl.inject set it holds injected lock only when it is entered from injected lock at the band and trim that calibration found. Entered from fallback lock, it turns the integral pump's boost on together with the pulse, and the injected loop was seen not to settle on transistors. Injected lock is declared when the fb edges of 64 reference cycles count within one of 64. prop_cut, which cuts cp_prop to a quarter, is set only in injected lock, so never on the edge that freezes vi for calibration. fb clocks a Gray counter that the reference domain reads through a two-flop synchroniser, whose first flop samples on the falling reference edge because fb's edge sits on the rising one in lock. Before lock fb's edge can sit on the sampling edge, so a window's count is uncertain by one, and every count rule allows for it.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | ctrl | 0 run, 1 inject, 3:2 ratio, 4 recal (clears itself), 5 manual | 0x0B |
| 1 | manual | 2:0 band, 7:4 trim, used while ctrl.manual is set (with ctrl.inject set, enter manual mode from injected lock, as the control logic above says) | 0x80 |
| 2 to 9 | pump[band] | 2:0 icp_i, 6:4 icp_p | 0x33 |
| 10 | status | 0 lock, 1 injected, 2 cal_fail, 3 lol_seen (write 1 to clear), 6:4 band | read only |
| 11 | trim | 3:0 calibrated code | read only |

Every bench and the model use the pump reset value 0x33 at every corner and ratio.

## Results

No block is drawn yet, so every figure comes from the schematic with junction areas and wire estimates, or from the model with parameters measured on the schematic. The jitter rows are estimates, because ngspice has no periodic noise analysis. They integrate single-sideband L(f) from 10 kHz to 25 MHz and give σ_t = √(2∫L df) / (2π f_out). The model combines the ring's ISF from charge kicks in a transient with .noise densities of each block at its operating point, counts every output edge of the reference cycle, and takes beta as measured at the corner. Rows still missed stand on `signoff/pending` with their reasons, and the attempts at each are recorded in `doc/attempts/` under the row's name.

<!-- results: begin -->
Generated by doc/results.py from `signoff run signoff/siclo.toml` on commit a6a9aee, which ended 2026-12-26 03:24 UTC with SIGNOFF OPEN after 56.2 minutes of wall time. The 17 inputs of the run that the commit tracks equal its files.
A blank cell is a corner at which the row is not judged.

| Row | Figure | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|---|
| `range_low` | Lowest frequency, band 0 at the bottom of the control window | at most 600 MHz | 417.5 | 388.6 | 441.7 | schematic | met |
| `range_high` | Highest frequency, band 7 at the top of the control window | at least 800 MHz | 1193 | 1029 | 1378 | schematic | met |
| `band_overlap` | Least overlap of adjacent bands, in percent of frequency | at least 5 % | 11.4 | 6.71 | 18.45 | schematic | met |
| `quadrature` | Quadrature spacing error of clk0 to clk90 | at most 4 deg | 0.4077 | 0.5257 | 0.2212 | schematic | met |
| `quadrature_mismatch` | Quadrature spacing error over the fixed-seed mismatch run | at most 4 deg | 29.95 (worst of 25, 22 outside) |  |  | schematic | missed at tt |
| `duty_cycle_mismatch` (stretch) | Duty cycle of clk0 and clk90 over the fixed-seed mismatch run | at least 47, at most 53 % | 59.92 (worst of 25, 17 outside) |  |  | schematic | missed at tt |
| `trim_step` | Largest step of the 4-bit pulse delay trim | at most 80 ps | 22.99 | 36.63 | 14.37 | schematic | met |
| `trim_monotonic` | Smallest step of the pulse delay trim | at least 10 ps | 21.07 | 33.9 | 13.08 | schematic | met |
| `trim_cover` | Margin of the trim range around the aligning delay, each ratio | at least 0 ps | 144.7 | 192.2 | 83.5 | schematic | met |
| `fallback_bandwidth` | Fallback closed-loop bandwidth, each ratio | at least 1.2, at most 3 MHz | 1.587 | 1.298 | 2.23 | model | met |
| `fallback_phase_margin` | Fallback phase margin, each ratio | at least 55 deg | 58.73 | 59.51 | 55.99 | model | met |
| `jitter_injected` | Injected random jitter, 10 kHz to 25 MHz, rms, estimated from ISF and .noise, each ratio | at most 9 ps | 5.634 | 5.739 | 4.321 | model | met |
| `jitter_injected_stretch` (stretch) | Injected random jitter, stretch, each ratio | at most 7 ps | 5.634 | 5.739 | 4.321 | model | met |
| `jitter_fallback` | Fallback random jitter, 10 kHz to 25 MHz, rms, estimated from ISF and .noise, each ratio | at most 14 ps | 10.01 | 10.92 | 9.344 | model | met |
| `lock_time` | Lock from reset, band search and timing calibration included, each ratio | at most 20 us | 9.32 | 9.8 | 10.28 | model | met |
| `lock_typical` | Injected loop, largest phase error over the last 20 reference cycles, typical corner | at most 25 ps | 0.72 |  |  | schematic | met |
| `lock` | Injected loop, largest phase error over the last 20 reference cycles | at most 25 ps | 0.72 | 1.78 | 1.42 | schematic | met |
| `lock_settled` | Drift of the injected loop's phase error per reference cycle over the last 16 cycles of the run that gives lock_error_ps | at most 0.1 ps | 0.018 | 0.009 | 0.002 | schematic | met |
| `lock_transistor` | Every block on transistors, started from the settled state with the reference 50 ps late: largest phase error over the last 8 of 16 reference cycles | at most 25 ps | 7.42 | 11.14 | 8.47 | schematic | met |
| `lock_count` | fb periods that do not hold N ring periods in the transistor run | at most 0 | 0 | 0 | 0 | schematic | met |
| `reference_spur` | Reference spur at 800 MHz, injected, after timing trim | at most −30 dBc | −50 | −47.83 | −36.21 | schematic | met |
| `power` | Power at 800 MHz, injected | at most 12 mW | 6.352 |  |  | schematic | met |
| `model_agreement` | Model against transistors on the injected loop's phase-step response | at most 20 % | 5 | 5.6 | 4.3 | schematic | met |
| `model_agreement_fallback` | Model against transistors on the fallback loop's phase-step response | at most 20 % | 5.8 | 3.9 | 6.9 | schematic | met |
| `logic_bench` | Failed checks of the self-checking logic bench | at most 0 | 1 |  |  | RTL and model | missed at tt |
| `logic_cases` | Cases run by the logic bench | at least 6 | 39 |  |  | RTL and model | met |
| `logic_reset` | Outputs unknown after reset | at most 0 | 0 |  |  | RTL and model | met |
| `flow_setup_slow` | Setup slack at the slow corner, 5 % derate | at least 0 ns |  |  |  |  | not measured |
| `flow_hold_slow` | Hold slack at the slow corner, 5 % derate | at least 0 ns |  |  |  |  | not measured |
| `flow_setup_fast` | Setup slack at the fast corner, 5 % derate | at least 0 ns |  |  |  |  | not measured |
| `flow_hold_fast` | Hold slack at the fast corner, 5 % derate | at least 0 ns |  |  |  |  | not measured |
| `flow_routing` | Violations in the routed logic | at most 0 |  |  |  |  | not measured |
| `window_margin` | Least margin left in the control window, band chosen at -40 C or 105 C and 1.71 V or 1.89 V and run at the opposite extreme | at least 0 mV | 127.5 | 108.4 | 89.14 | schematic | met |
| `calibration_low` | Drift decision of one calibration step from fallback lock, two codes below the aligning code (0, the pulse early) | at most 0 | 0 | 0 | 0 | schematic | met |
| `calibration_high` | Drift decision of one calibration step from fallback lock, two codes above the aligning code (1, the pulse late) | at least 1 | 1 | 1 | 1 | schematic | met |
| `slow_mode` | Time constant of the injected loop's slowest mode in reference cycles, worst of ratios and window ends, beta measured at the corner | at most 10 cycles | 7.16 | 7.47 | 4.16 | model | met |
| `pump_zero` | fb lateness at which the integral pump's charge is zero, vi at vmid, reset pump codes, boost on | at least −10, at most 10 ps | −2.385 | 0.1594 | −0.3503 | schematic | met |
| `pump_zero_window` | Largest pump zero over both window ends, codes 0, 3 and 7, boost on and off | at most 10 ps | 6.754 | 7.505 | 4.408 | schematic | met |
| `rp_ip` | R_P times the mean of the proportional pump's up and dn currents, each held on with vp at the filter's bottom node, reset codes | at least 0.2805, at most 0.3795 V | 0.3431 | 0.3653 | 0.3249 | schematic | met |
| `pulse_pump_zero` | Distance of the integral pump's zero from equal edges, vi at vmid, reset pump codes | at most 10 ps | 2.6 | 2.9 | 3.1 | schematic | met |
| `injection_strength_low` | Fraction of the ring's phase error removed by one pulse near the stage-1 crossing, 800 MHz | at least 0.25 | 0.217 | 0.195 | 0.298 | schematic | missed at tt, ss |
| `injection_strength_high` | Fraction of the ring's phase error removed by one pulse near the stage-1 crossing, 800 MHz | at most 0.35 | 0.217 | 0.195 | 0.298 | schematic | met |
| `aligning_code` | Largest distance of the aligning trim code from 8, each ratio and both ends of the control window | at most 4 | 0.6 | 1.39 | 2.08 | schematic | met |
| `divider_slips` | fb periods not holding N ring periods while the pulse is swept over a ring period | at most 0 | 0 | 0 | 0 | schematic | met |

| Row | Status | Pending reason | Why the run has no figure |
|---|---|---|---|
| `quadrature_mismatch` | missed at tt | 29.95 degrees worst of the 25 mismatch samples at tt, 22 of them above 4 (CI run of fddc7d2; 28.55 and 21 in that of 50a0786, with the unit arrays merged, which redraws every sample but not the spread; design note on the unit arrays): outbuf's input pair and mirror distort the edges (design review C6), a circuit repair; doc/attempts, quadrature mismatch |  |
| `logic_bench` | missed at tt | one listed miss of 39 cases, frequency_step (CI run of fddc7d2, the same miss as in that of 50a0786): after a +30 % step the fallback loop holds the count with vi at its limit, calibration runs to code 15 and ends in cal_fail, so the band never steps; the vi monitor is not built (design review C9); doc/attempts, logic bench |  |
| `flow_setup_slow` | not measured | the logic's flow script is not built yet | there is no [[bench]] named flow yet |
| `flow_hold_slow` | not measured | the logic's flow script is not built yet | there is no [[bench]] named flow yet |
| `flow_setup_fast` | not measured | the logic's flow script is not built yet | there is no [[bench]] named flow yet |
| `flow_hold_fast` | not measured | the logic's flow script is not built yet | there is no [[bench]] named flow yet |
| `flow_routing` | not measured | the logic's flow script is not built yet | there is no [[bench]] named flow yet |
| `injection_strength_low` | missed at tt, ss | beta 0.217 at tt and 0.195 at ss, 0.298 at ff, the slope at the neutral point (CI run of fddc7d2, pulse bench; 0.196, 0.183 and 0.291 in that of 50a0786): the injection switch and pulse width are unchanged (design review C5), a circuit repair; doc/attempts, injection strength |  |
| `extracted_range_high (signoff/ring.limits.toml)` | not run | not run: the ring is not drawn yet, so signoff/ring.toml, whose configuration would run this locked row on the extracted ring, does not exist | not a row of signoff/siclo.toml |
<!-- results: end -->

![tuning](doc/tuning.png)

![lock transient](doc/lock_transient.png)

![phase noise](doc/phase_noise.png)

`doc/plots.py` makes the tuning plot and the lock transient from the CI run of commit a6a9aee, the run of the table above: the ring bench at tt, ss and ff (`python3 doc/plots.py tuning` on its three logs), and the loop bench at tt (`python3 doc/plots.py lock` on its run folder), whose top half is the settling run on the fitted ring and dividers and whose bottom half is the transistor run's response to the 50 ps step beside the model's. The phase-noise plot is the split by source in injected mode at tt for N 16 (`make jitter MODE=inject CORNER=tt`, commit fc765a4, on the same model as a6a9aee and the same circuits but for the drift sensor's reset, which carries none of the split's sources). The worst point of that run is N 12 at the window's low end, 5.637 ps rms, of which 5.217 ps is bias and V-to-I, 1.674 ps R_P and the proportional pump, 1.039 ps the band mirror and 0.826 ps the ring. The model bench prints the same split at every corner, injected and fallback.

## Commands

The project needs ngspice 45, Icarus Verilog, Yosys with read_slang, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with the packages in `requirements.txt` (cocotb among them), and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

```
make loop CORNER=ss MODE=inject   # injected loop on transistors, 800 MHz (MODE=fallback runs the fallback loop)
make ring | quad | pump | pulse | model CORNER=tt   # block benches and the model at one corner
make calibration CORNER=ss SIDE=high   # one calibration step from fallback lock on transistors (SIDE=low or high)
make calibration-lock CORNER=tt SIDE=low   # the same step carried on into injected lock for 40 cycles
make logic                        # RTL bench around the model, with the reset test
make isf CORNER=ff                # ISF of the transistor ring from charge kicks
make jitter MODE=inject CORNER=tt # phase-noise estimate by source, doc/phase_noise.png
make test                         # pytest, then signoff run on each configuration in signoff/
make results                      # README results table from build/signoff/siclo, a whole run of HEAD (RUN=, COMMIT=)
```

Bench options go on the bench's command line, never in the environment. `OPTIONS` passes them through make, for example `make loop CORNER=ss OPTIONS="--trim-offset 1"`, `OPTIONS="--vi-offset 0.01"` or `OPTIONS="--step-scale 0.5"` to start the loop off its presets or run it at half the time step. `make loop-behavioural` runs the loop bench with every block behavioural (`BLOCKS=ring,vtoi` swaps only those). A signed-off run passes no option.

`make loop` and `make test` install the packages of `requirements.txt` once on a fresh machine, and `make test` shows pytest's progress and then each configuration's sign-off output as it runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | The analog blocks and siclo_core |
| rtl/ | siclo_ctrl |
| benches/ | Block decks, the command benches (pulse, model, loop, fallback, calibration, logic, isf, jitter, startup) and the behavioural blocks |
| siclo/ | Waveform reading, measurements, the loop benches' decks and runner (decks), whole-core runs (core), preset measurements (preset_runs), the transistor run (transistor), the model comparison (comparison), the settling run (settling), the phase response (injection), the calibration step from fallback lock (calibration), the logic's constants and mode words (rtl), the model, the cycle-level plant, ISF and noise, the logic runner and the register reset table |
| faults/ | Deliberate test bugs, applied by signoff to a copy |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table, design notes, recorded attempts, and the scripts for the plots and the results table |
