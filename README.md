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

siclo_ctrl runs on the reference clock. rst_n clears it at once and is released through a two-flop synchroniser, and every control that leaves it for the analog blocks comes straight from a flip-flop. After reset it settles, searches the band with vi held at vmid (three binary trials and a fourth on the other band of the bracket), locks in fallback when the fb edges of two successive 32-cycle windows together count within one of 64, waits 128 cycles, and calibrates the pulse timing from code 8. In calibration vi is frozen and the integral pump charges the drift sensor for 16 cycles a step. drift = 1 (the pulse lands late) lowers the code and drift = 0 raises it, and the walk stops at the first code where drift changes. At code 0 or 15 it gives up, sets status.cal_fail and stays in fallback. Lock detection sums the count error of successive 32-cycle windows, and two counts of error is a loss of lock, which drops injection and recalibrates. A second loss in the same direction steps the band. Clearing ctrl.inject drops injection in every state and keeps the loop in fallback lock. Injected lock is declared when the fb edges of 64 reference cycles count within one of 64. fb clocks a Gray counter that the reference domain reads through a two-flop synchroniser, whose first flop samples on the falling reference edge because fb's edge sits on the rising one in lock. Before lock fb's edge can sit on the sampling edge, so a window's count is uncertain by one, and every count rule allows for it.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | ctrl | 0 run, 1 inject, 3:2 ratio, 4 recal (clears itself), 5 manual | 0x0B |
| 1 | manual | 2:0 band, 7:4 trim, used while ctrl.manual is set | 0x80 |
| 2 to 9 | pump[band] | 2:0 icp_i, 6:4 icp_p | 0x33 |
| 10 | status | 0 lock, 1 injected, 2 cal_fail, 3 lol_seen (write 1 to clear), 6:4 band | read only |
| 11 | trim | 3:0 calibrated code | read only |

Every bench and the model use the pump reset value 0x33 at every corner and ratio.

## Results

No block is drawn yet, so every figure comes from the schematic with junction areas and wire estimates, or from the model with parameters measured on the schematic. The jitter rows are estimates, because ngspice has no periodic noise analysis. They integrate single-sideband L(f) from 10 kHz to 25 MHz and give σ_t = √(2∫L df) / (2π f_out). The model combines the ring's ISF from charge kicks in a transient with .noise densities of each block at its operating point, counts every output edge of the reference cycle, and takes beta as measured at the corner. Rows still missed stand on `signoff/pending` with their reasons, and the attempts at each are recorded in `doc/attempts/` under the row's name.

<!-- results: begin -->
The table is generated by `make results` (doc/results.py) from the CI run of the landing commit.
<!-- results: end -->

![tuning](doc/tuning.png)

![lock transient](doc/lock_transient.png)

![phase noise](doc/phase_noise.png)

The tuning plot comes from the ring bench at commit b5435d2 and the lock transient from the tt loop at commit ad28c98, both before the new bias and before the two-run form, and `doc/plots.py` makes them. The phase-noise plot is an older split by source (`make jitter MODE=inject CORNER=tt`, working tree of commit 0c77ab4) and has not been made again.

## Commands

The project needs ngspice 45, Icarus Verilog, Yosys with read_slang, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with the packages in `requirements.txt` (cocotb among them), and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

```
make loop CORNER=ss MODE=inject   # injected loop on transistors, 800 MHz (MODE=fallback runs the fallback loop)
make ring | quad | pump | pulse | model CORNER=tt   # block benches and the model at one corner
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
| benches/ | Block decks, the command benches (pulse, model, loop, fallback, logic, isf, jitter) and the behavioural blocks |
| siclo/ | Waveform reading, measurements, the loop benches' decks and runner (decks), whole-core runs (core), preset measurements (preset_runs), the transistor run (transistor), the model comparison (comparison), the settling run (settling), the phase response (injection), the model, the cycle-level plant, ISF and noise, the logic runner and the register reset table |
| faults/ | Deliberate test bugs, applied by signoff to a copy |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table, design notes, recorded attempts, and the scripts for the plots and the results table |
