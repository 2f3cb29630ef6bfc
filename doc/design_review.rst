Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases through the plan by reading and hand calculation, and nothing was simulated at that stage. A second review of the plan added four cases (R1 to R4). This table keeps each finding with its fix and the test or run that covers it now. "Not run yet" means that no run of the project covers the finding so far.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 12 34 24 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - blocks spur and trim range
     - The pulse went on stage 0 while the divider was clocked from stage 1, so at the middle code it landed an eighth of a period late, and the replica stopped at the pulse's leading edge. At ff and 600 MHz the aligning code fell outside the trim.
     - The pulse is injected on stage 1, which also clocks the divider. The replica adds half the pulse width and the divider path.
     - Loop bench at tt reaches code 4 and at ss code 11, both within 8 ± 4 (`signoff sim signoff/siclo.toml loop --corner tt`, and ss, commit ad28c98; earlier runs reached 5 and 6 at tt). At ff the walk runs out of trim, because the replica's buffer is driven rail to rail while the ring drives the real one with a small, slow swing (doc/attempts on injected lock at ff). The pulse bench with trim_margin_ps at every corner and ratio is not built yet.
   * - DR2
     - blocks spur
     - An early/late kit flip-flop put the calibration zero 70 to 130 ps away from the integral pump's zero at ss.
     - No flip-flop. The integral pump's charge goes to a sense capacitor while cpi_hold is set, and a clocked comparator reads its sign.
     - Loop bench at tt (`signoff sim signoff/siclo.toml loop --corner tt`, commit ad28c98): the comparator flips with fb 10.5 ps late and the integral pump's net charge is zero at 6.5 ps in the same deck, so the sensor's zero is 4.0 ps from the pump's (sensor_offset_ps, resolution 2 ps); at ss 13.1 and 9.1 ps, also 4.0 ps apart. The pulse bench that prints this at every corner is not built yet.
   * - DR3
     - blocks spur
     - A residual timing offset τ makes the ring drift by βτ/(1 − β) a cycle. Steps of 80 ps with β up to 0.7 gave −17 to −27 dBc.
     - β held at 0.25 to 0.35, trim steps at most 40 ps at ss and at least 10 ps at ff, and the loop run starts from the code that calibration would reach.
     - Loop bench (`signoff sim signoff/siclo.toml loop --corner tt`, and ss, commit ad28c98): beta 0.282 at tt and 0.233 at ss from the pump-off injected run at the nearest code, against 0.25 to 0.35; trim steps 20.8 to 23.4 ps at tt and 33.5 to 37.0 ps at ss, against 40 ps at most at ss and 10 ps at least at ff. At ff, where the bench stops in calibration after printing its presets' figures, beta reads 0.277 and the trim steps 12.8 to 14.6 ps (`signoff run signoff/siclo.toml` in CI, commit 20e91de). spur_dbc is printed at the calibrated code. The ss run with the trim one step off (LOOP_TRIM_OFFSET=1 make loop CORNER=ss) is not run yet.
   * - DR4
     - blocks injected mode
     - "Step toward the sign" read one way is positive feedback, and calibration then stops on the quarter-period point.
     - drift = 1 lowers the code and drift = 0 raises it.
     - The loop bench's calibration walk follows this rule (tests/test_presets.py). The logic bench cases at codes 5 and 11 and the planted logic fault are not built yet.
   * - DR5
     - blocks lock and lock time
     - The three-trial band search kept one end of the bracket by a threshold. At 1.71 V the chosen band could not reach 600 MHz and the retry chose it again.
     - A fourth trial, bands about 1.12× apart, and a band step on fallback time-out.
     - Not run yet (logic and model).
   * - DR6
     - degrades spur
     - Fallback lock from counts alone left vi 4 to 6 mV off when it was frozen, and calibration cancelled that drift with the trim.
     - 48 cycles of fallback settling before calibration (lengthened to 128 by R2 below).
     - Not run yet (model sequence and logic bench).
   * - DR7
     - blocks lock row definition
     - The injected integral path corrects slowly, so a short run measured its vi preset.
     - cp_int pumps four times harder while inj_en is set, vi is preset to the equilibrium within 1 mV, and the loop bench prints its residual drift and settling cycle.
     - Loop bench at every corner prints residual_drift_ps and settle_cycle: 0.238 ps a cycle and cycle 7 at tt, 0.217 ps a cycle and cycle 7 at ss, with vi preset to the equilibrium (1.1090 V at tt, 1.0605 V at ss) and the boost on (commit ad28c98). Both runs are marked unsettled, because their tails still drift by more than 0.1 ps a cycle toward zero. The recorded tt run started 10 mV off (LOOP_VI_OFFSET=0.01) is not run yet.
   * - DR8
     - blocks fallback bandwidth
     - With f_c at 1.5 MHz the closed-loop bandwidth sat at 2.4 MHz, and wide pump steps could not hold bandwidth and phase margin at every corner.
     - f_c near 1.3 MHz, f_z near 0.3 MHz, K_V set by the V-to-I's gm, pump steps of at most 15 %.
     - Pump codes step by 1/7 or less by construction (cp_int, cp_prop). The model rows are not run yet.
   * - DR9
     - blocks range and power
     - The band plan ignored the extracted ring, which can run at 0.45 to 0.8 of its bare schematic.
     - Layout target of at least 0.7, re-centring from the extracted ring, power carried at 2.0/k mA.
     - Not run yet (no layout).
   * - DR10
     - blocks band overlap or range at ss
     - An NMOS-input V-to-I can't follow vi down to 0.5 V at 1.71 V and 105 °C.
     - The control window is what the pumps and the V-to-I both follow, at least 0.5 V wide at ss, vmid at its centre.
     - Ring bench prints K_V of every band at both ends of the window at tt, ss and ff.
   * - DR11
     - cosmetic
     - The lock-time table missed the ninth calibration window.
     - 688 cycles (13.8 µs).
     - Not run yet (model lock_time).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 12 34 24 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - blocks lock detection
     - A ring 1 % slow at the end of vi's range reads windows of 32, 32, 31, so no single window is off by two, status.lock stays set on a wrong clock, and the fallback time-out never steps the band.
     - The logic accumulates the count error across windows after lock. A total of two is a loss of lock, and a second one steps the band in the error's direction.
     - Not built yet (logic). Held as pending row review-r1.
   * - R2
     - blocks spur at ss
     - At ss with K_V −10 %, I_I −15 % and C_I +10 %, vi is frozen 2.24 µs after a 9 % band-search error with 34 ps a cycle of drift left, which calibration then trims in.
     - Fallback settle lengthened from 48 to 128 cycles, and the model's RTL run checks the calibrated code against the aligning delay at every corner from the worst band-search error.
     - Not built yet (logic and model). Held as pending row review-r2.
   * - R3
     - blocks lock over temperature
     - A band chosen cold has 2 to 3 % of tuning left, and the ring's frequency at fixed current moves several percent up to 105 °C, so vi can leave the window and lock is lost in service.
     - Budget this drift, compensate the bias current for it, and add a ring figure for a band chosen at one temperature and supply extreme and run at the other.
     - Not built yet. Held as pending row review-r3.
   * - R4
     - misstates bandwidth, margin and jitter
     - Pump codes picked per corner by the benches are codes the chip can't pick, because every pump register resets to 0x33.
     - Benches read the pump codes from the register reset table.
     - The loop bench uses code 3 for both pumps, the reset value, at every corner. The model and fallback benches are not built yet.

Findings on the first transistor loop and the revised plan
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 12 34 24 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - blocks lock
     - The PFD and integral pump rested with fb 43 ps late at tt and 46 ps at ss, so the injected loop settled 23 to 28 ps from equal edges.
     - The PFD drives each switch pair from a make-before-break latch with identical halves, and the up switches are small regular PMOS devices, so no switch drain floats and the fixed channel charge is small. The replica amplifier for the dn current is not built yet.
     - Pump bench at tt, ss and ff (row pump_zero, vi at vmid, codes 3 and boost on): pump_zero_ps 1.82 at tt, 3.87 at ss and 1.26 at ff, all within ±10 ps (`signoff sim signoff/siclo.toml pump --corner tt`, and ss, ff, commit c99f4c1). Across the window the worst reads 34.7 ps at tt, 70.8 ps at ss and 20.9 ps at ff. The row pump_zero_window (both window ends, codes 0, 3 and 7, boost on and off) is not met and stands on the pending list.
   * - L2
     - blocks calibration at ff
     - The replica's copy of outbuf was driven rail to rail and ran 160 ps short at ff.
     - The replica's outbuf copy is to be driven by a scaled ring stage on a buffered copy of the ring's virtual supply.
     - Not built yet. The pulse bench is not built yet.
   * - L3
     - degrades spur and jitter
     - β was 0.30 at tt and 0.14 at ss.
     - The switch must conduct more at ss without passing 0.35 at ff.
     - Not mended yet. The loop bench prints β at its corner: 0.282 at tt and 0.233 at ss (`signoff sim signoff/siclo.toml loop --corner tt`, and ss, commit ad28c98), 0.277 at ff (`signoff run signoff/siclo.toml` in CI, commit 20e91de). ss is below 0.25.
   * - L4
     - blocks lock
     - A pulse 160 ps from its crossing collapsed stage 1's swing and fb slipped by six ring periods.
     - The divider must count correctly wherever the pulse lands.
     - Not mended yet, and the pulse bench's sweep is not built yet. A second way to lose counts was found in the bench: the dividers' first count after power-up can be short with no pulse at all, which stopped the ss loop run of commit 750b2ea. The loop bench now checks that count before it places the reference (design note on the dividers' first count), and the slips above may have had this cause instead.
   * - L5
     - blocks CI
     - The loop bench took 32 CPU minutes at tt, 12 of them for presets.
     - The oscillator, trim and sensor measurements run on decks of their own; the core's free run and pump-off run are sessions of their own, each with a search for the first fb edge; every bench prints its CPU minutes.
     - Not met. The loop bench took 33.4 CPU minutes at tt and 33.5 at ss (commit ad28c98, three corners side by side on 8 cores): presets 13.3 and 13.8, the injected loop run 20.0 and 19.7, at 17.8 and 17.5 ms of CPU a time point of the whole core (67,100 points). The same tt run at commit 750b2ea took 21.3 minutes at 10.1 ms a point, so the cost of a point moves with the machine's load. At ff the bench stops in calibration after about 12 minutes. It is over the 24 minutes a corner; it comes down with the trim and sensor measurements moved to the pulse bench, the boost chosen with the model so that the slow mode stays within 10 cycles, and the specification's two-run form if the loop run stays long (corners issue).
   * - L6
     - blocks lock and spur figures
     - Edge times read at a 25 or 50 ps step moved the calibrated code between runs and misplaced ref_pfd by 4.7 ps for a cycle.
     - The trim and sensor decks use reltol=1e-4 and trtol=1, and the whole core runs at a 10 ps step (design note on edge tolerances).
     - Not met. At tt the trim steps now read 20.8 to 23.4 ps and the calibrated code was 4 in each run of commits 750b2ea and ad28c98. The tt loop deck of commit 750b2ea run by hand at a 5 ps step read lock_error_ps 10.6 against 6.1 at 10 ps, and the per-cycle errors differed by about 5 ps mid-tail (−10.7 against −6.1 ps at cycle 11) and by 2.2 ps at the end, so edge times at 10 ps are not accurate to 1 ps. Both steps meet 25 ps. A finer step, or an edge measure that does not rest on the time step, is left to the corners issue.
   * - DR12
     - blocks calibration at ff
     - A replica stage on its own band-mirror copy charges its supply to within 0.2 V of vdd and swings rail to rail again.
     - The replica stage is powered from the ring's virtual supply through a unity-gain buffer.
     - Not built yet.
   * - DR13
     - blocks lock over supply and temperature
     - The bias set its current by vmid = 0.6 vdd across a poly resistor, so band 3 moved by −19 % from −40 to 105 °C and −9 % from 1.89 to 1.71 V.
     - A new bias whose V-to-I current moves by less than 0.5 % over supply, with a temperature coefficient that cancels the ring's drift.
     - Not built yet. Held with R3 as pending row review-r3.
   * - DR14
     - blocks CI
     - The injected run's slow mode (about 21 cycles a time constant at tt) makes a settled-plus-20 run about 70 cycles long.
     - The boost is to be chosen with the model so that the slow mode stays within 10 cycles at every corner.
     - The loop bench prints its settling cycle and CPU minutes. The model is not built yet.
   * - DR15
     - blocks trim cover at ff
     - ±100 ps of replica mismatch needs code 16 at ff.
     - Four codes either way at every corner.
     - Not run yet (pulse bench).
   * - DR16
     - blocks fallback bandwidth at ff
     - K_V is 17 to 37 % higher where band search leaves fallback locked 0.18 V below vmid.
     - The proportional input's gm is to follow I_v.
     - Not built yet (V-to-I, model).
