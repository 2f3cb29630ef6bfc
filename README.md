# SICLO

SICLO is the clock generator of a DRAM interface PHY on SKY130. It multiplies a 50 MHz reference by 12, 14 or 16 with a four-stage pseudo-differential ring and delivers 600, 700 or 800 MHz on two outputs a quarter cycle apart (clk0 and clk90), from 1.8 V ±5 % over −40 to 105 °C.

Two mechanisms hold the ring. Once per reference cycle a 250 ps pulse, derived from the reference, shorts the differential outputs of ring stage 1 and pulls the ring's crossing onto the pulse, which resets the phase error that the ring has accumulated. A charge-pump PLL with separate integral and proportional pumps keeps the ring's free-running frequency at N times the reference, so the pulse lands on the crossing that the ring would have made anyway. With the pulse off the same PLL runs alone, and this fallback mode is used during start-up and after a loss of lock.

## Block diagram

```
        +--------------------------- pulsegen ---------------------------+
ref --->| ref buffer -+-> trim[3:0] -> pulse former -> inj_en gate -----> inj -------------+
        |             +-> replica of pulse and divider paths ----------> ref_pfd ----+    |
        +----------------------------------------------------------------+           |    v
                                                                                     | +-------+ p0/n0 -> outbuf -> clk0
  fb ----------------------------+   +-----+ up/dn +---------+ vi  +------+  vbp     | | ring  | p1/n1 -> outbuf -> div2 -> divn -> fb
                                 +-->| pfd |------>| cp_int  |---->| vtoi |--------->| | 4     | p2/n2 -> outbuf -> clk90
               ref_pfd ------------->|     |------>| cp_prop |---->|      |          | | stage | p3/n3 -> outbuf (dummy)
                                     +-----+ up/dn +---------+ vp  +------+          | +-------+
                                                   | sense                           |     ^ band[2:0]
                                                +-------+ drift (to the logic)       |
                                                | drift |                            |
                                                +-------+                            |
 bias feeds every analog block with 10 uA currents and vmid.
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, one a file, with the reason for each device size beside it. `circuits/siclo_core.spice` connects them. The control logic (`siclo_ctrl`) is not built yet, so the benches tie its outputs to the values it holds in the mode they run.

| Block | Function |
|---|---|
| bias | Reference current from a poly resistor with start-up, 10 uA to each block, and vmid at the centre of the control window |
| pulsegen | Reference buffer, 4-bit switched-load delay trim, pulse former gated by inj_en, and the ref_pfd replica of the pulse and divider paths |
| pfd | Tri-state PFD of kit flip-flops with a delayed reset |
| cp_int | Integral pump into C_I = 10 pF, four times stronger while inj_en is set, with vi_rst and the cpi_hold steering to sense |
| drift | Sense capacitor and clocked comparator for timing calibration |
| cp_prop | Proportional pump into R_P = 16 kOhm with C_P = 0.6 pF, R_P driven from a local vmid buffer |
| vtoi | Two degenerated inputs summed into I_v = I_0 + gm (vi − vmid) + gm (vp − vmid) |
| ring | Band mirror with weights about 1.12x apart, four current-starved stages, an injection switch on every stage (stage 1 driven) |
| outbuf | Differential-to-CMOS buffer, one on each stage |
| div2 | TSPC divide-by-2 |
| divn | Static divide by 6, 7 or 8 of kit cells, output fb |

## Results

All figures are from the schematic with junction areas and wire estimates. No block is drawn yet, and the model and the logic are not built, so their rows stand on `signoff/pending`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at the window bottom (MHz) | at most 600 | 425.8 | 335.0 | 543.6 | A |
| Highest frequency, band 7 at the window top (MHz) | at least 800 | 1166.0 | 922.1 | 1481.6 | A |
| Least overlap of adjacent bands (%) | at least 5 | 6.58 | 7.15 | 6.08 | A |
| Integral pump's zero, vi at vmid (ps, fb late) | within ±10 | 1.82 | 3.87 | 1.26 | B |
| Injected lock error, last 20 cycles (ps) | at most 25 | 6.09 | 1.94 | not measured, calibration runs out of trim | C |
| Reference spur at 800 MHz (dBc) | at most −30 | −45.74 | −39.63 | not measured | C |
| Power at 800 MHz, injected (mW) | at most 12 at tt | 5.779 | 5.966 | not measured | C |

Runs:
- A: `make ring CORNER=tt` (and ss, ff), ring bench, schematic, commit b5435d2.
- B: `make pump CORNER=tt` (`signoff sim signoff/siclo.toml pump --corner tt`, and ss, ff), pump bench, schematic, commit c99f4c1. Across the control window the pump's zero reaches 34.7, 70.8 and 20.9 ps at tt, ss and ff, so the row pump_zero_window stands on `signoff/pending`.
- C: `signoff sim signoff/siclo.toml loop --corner tt` (and ss, ff), the loop bench that `make loop` runs, schematic, 32 reference cycles, commit ad28c98. At ff the calibration walk runs out of trim, because the replica of the divider path is short, so the bench stops before its injected loop run (`doc/attempts`).

The loop bench also measured the quantities that the presets rest on (run C):

| Quantity | tt | ss |
|---|---|---|
| Band, calibrated trim code | 3, 4 | 6, 11 |
| Injection strength beta | 0.282 | 0.233 |
| Trim steps (ps) | 20.8 to 23.4 | 33.5 to 37.0 |
| Pulse width (ps) | 268.9 | 275.4 |
| Drift sensor zero, integral pump zero in the sensor deck (ps, fb late) | 10.5, 6.5 | 13.1, 9.1 |
| K_V at the preset (MHz/V) | 383.9 | 357.7 |
| vi preset, vmid (V) | 1.1090, 1.0787 | 1.0605, 1.0248 |
| Phase error at the first comparison (ps) | 112.1 | 87.1 |
| Final error, residual drift (ps, ps a cycle) | −3.28, 0.238 | 0.42, 0.217 |
| Settling cycle | 7 | 7 |
| CPU minutes: presets, injected loop run, whole bench | 13.3, 20.0, 33.4 | 13.8, 19.7, 33.5 |

At ff the bench stops in calibration after printing the presets' figures: band 1, beta 0.277, trim steps 12.8 to 14.6 ps, pulse width 238.5 ps, and a replica of 1313.6 ps against a divider delay of 800.4 ps, which puts the aligned pulse before code 0 (`make test`, that is `signoff run signoff/siclo.toml`, in CI at commit 20e91de).

The loop settles within seven cycles at both corners. Its tail then relaxes toward zero by about 0.2 ps a cycle, so the bench marks both runs unsettled (its judgement asks at most 0.1 ps a cycle), while the error keeps shrinking: at tt it peaks at −6.1 ps at cycle 11 and reads −1.6 ps at cycle 32. The tt loop deck of commit 750b2ea, run by hand with ngspice at a 5 ps time step, read 10.6 ps, so the edge times at the bench's 10 ps step are not yet accurate to 1 ps (design review table, finding L6). Beta at ss is below the 0.25 that the review asks. The bench takes over 30 CPU minutes a corner, above the plan's 24; the design review table (finding L5) says how that comes down. Each failure met on the way is written up in `doc/notes`, and each attempt at a missed row in `doc/attempts`.

The tuning plot (`doc/tuning.png`) comes from the logs of run A, and the lock transient (`doc/lock_transient.png`) from the tt loop of run C; `doc/plots.py` makes both.

![tuning](doc/tuning.png)

![lock transient](doc/lock_transient.png)


## Commands

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with the packages in `requirements.txt`, and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

```
make loop                      # injected loop on transistors, 800 MHz, typical corner (CORNER=tt MODE=inject)
make test                      # pytest, then signoff run on each configuration in signoff/
```

`make loop CORNER=ss` runs the same bench at the slow corner. `make ring CORNER=ff` runs the ring bench, `make pump CORNER=tt` the pump bench, and `make loop-behavioural` runs the loop bench with every block behavioural (`BLOCKS=ring,vtoi` swaps only those), which is how the loop deck was first closed. `LOOP_VI_OFFSET=0.01` and `LOOP_TRIM_OFFSET=1` start the loop off its presets.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | The analog blocks and siclo_core |
| benches/ | The ring deck, the loop bench script and the behavioural blocks |
| siclo/ | Waveform reading, measurements, presets and the register reset table |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table, design notes and recorded attempts |
