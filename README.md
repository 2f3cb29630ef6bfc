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
| Injected lock error, last 20 cycles (ps) | at most 25 | 23.7 in run B, 27.9 in run C | 29.9, still creeping (see below) | not measured, calibration runs out of trim | B |
| Reference spur at 800 MHz (dBc) | at most −30 | −60.5 in B, −41.2 in C | −45.9 | not measured | B |
| Power at 800 MHz, injected (mW) | at most 12 at tt | 5.77 in B, 5.78 in C | 5.95 | not measured | B |

Runs:
- A: `make ring CORNER=tt` (and ss, ff), ring bench, schematic, commit b5435d2.
- B: the loop bench (`benches/loop.py`, which `make loop CORNER=tt` runs) at each corner with the sign-off tool's corner header, schematic, 64 reference cycles, commit 5aa0c02.
- C: `make test` (`signoff run signoff/siclo.toml`), schematic, commit ad1f4d9. The loop bench then ran 48 cycles, read the trim delays at a 50 ps step, and reported a run as unsettled when the error still drifted. At tt it calibrated to code 6 instead of 5 and settled at 26.8 ps, so lock_typical is not met and stands on `signoff/pending` (`doc/attempts`).

The loop bench at tt also measured the quantities that the presets rest on:

| Quantity | tt | ss |
|---|---|---|
| Band, calibrated trim code | 3, 5 | 6, 10 |
| Injection strength beta | 0.30 | 0.14 |
| Trim steps (ps) | 16.1 to 24.3 | 30.7 to 39.2 |
| Pulse width (ps) | 255 | 266 |
| Drift sensor zero, integral pump zero (ps, fb late) | 38.9, 42.9 | 50.0, 46.0 |
| K_V at the preset (MHz/V) | 384 | 358 |
| vi preset, vmid (V) | 1.1110, 1.0787 | 1.0642, 1.0248 |
| Phase error at the first comparison (ps) | 114 | 93 |
| Final error, residual drift (ps, ps a cycle) | 22.9, 0.012 | 27.3, 0.186 |

In the sign-off run of commit ad1f4d9 the ss presets failed instead: the pump-off injected run slipped the dividers by six ring periods, so calibration ran out of trim and the ss loop was not run (`doc/attempts`).

The loop settles at tt within eight cycles, to a steady error of 23 ps rather than zero, because the integral path rests at the PFD and pump's own zero. At ss it creeps on toward that zero (see `doc/attempts`). At ff the replica of the divider path is about 160 ps short, so calibration runs out of trim. Each preset and its cause is written up in `doc/notes`.

The tuning plot (`doc/tuning.png`) and the lock transient (`doc/lock_transient.png`) are made by `doc/plots.py` from the logs of runs A and B.

![tuning](doc/tuning.png)

![lock transient](doc/lock_transient.png)


## Commands

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with the packages in `requirements.txt`, and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

```
make loop                      # injected loop on transistors, 800 MHz, typical corner (CORNER=tt MODE=inject)
make test                      # pytest, then signoff run on each configuration in signoff/
```

`make loop CORNER=ss` runs the same bench at the slow corner. `make ring CORNER=ff` runs the ring bench, and `make loop-behavioural` runs the loop bench with every block behavioural (`BLOCKS=ring,vtoi` swaps only those), which is how the loop deck was first closed. `LOOP_VI_OFFSET=0.01` and `LOOP_TRIM_OFFSET=1` start the loop off its presets.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | The analog blocks and siclo_core |
| benches/ | The ring deck, the loop bench script and the behavioural blocks |
| siclo/ | Waveform reading, measurements, presets and the register reset table |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table, design notes and recorded attempts |
