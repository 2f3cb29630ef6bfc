Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases through the plan by reading and hand calculation, and nothing was simulated at that stage. A second review of the plan added four cases (R1 to R4). This table keeps each finding with its fix and the test or run that covers it now. "Not run yet" means that no run of the project covers the finding so far. Figures of a CI run come from `make test` (`signoff run signoff/siclo.toml`) on a clean clone.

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
     - Pulse bench (`make pulse CORNER=tt`, and ss, ff): the aligning code at each ratio and both window ends, in the CI run of commit f26f47e: 6.42, 9.04 and 14.48 at tt, ss and ff (worst of each corner); at ff ratio 12 in band 0 at the window bottom (ring 443 MHz) lies 6.48 codes from 8, and the row aligning_code stands on the pending list. It lies within 8 ± 4 at every corner (row aligning_code).
   * - DR2
     - blocks spur
     - An early/late kit flip-flop put the calibration zero 70 to 130 ps away from the integral pump's zero at ss.
     - No flip-flop. The integral pump's charge goes to a sense capacitor while cpi_hold is set, and a clocked comparator reads its sign.
     - Pump bench prints the drift sensor's zero beside the pump's zero: offset 4.0, 4.5 and 1.8 ps at tt, ss and ff (CI run of commit f26f47e). The pulse bench prints both too. The logic bench's case sensor_offset_10ps ends locked.
   * - DR3
     - blocks spur
     - A residual timing offset τ makes the ring drift by βτ/(1 − β) a cycle. Steps of 80 ps with β up to 0.7 gave −17 to −27 dBc.
     - β held at 0.25 to 0.35, trim steps at most 40 ps at ss and at least 10 ps at ff, and the loop run starts from the code that calibration would reach.
     - Pulse bench trim steps 21.1 to 23.0 ps at tt, 34.0 to 36.6 at ss and 13.0 to 14.4 at ff (rows trim_step and trim_monotonic, CI run of commit f26f47e). The loop bench starts from the code that its calibration walk reaches. The recorded ss run with the trim one code late (`LOOP_TRIM_OFFSET=1 make loop CORNER=ss`, a development run on the working tree before commit da57275) read lock_error_ps 16.8 and spur −59.5 dBc, with beta 0.161.
   * - DR4
     - blocks injected mode
     - "Step toward the sign" read one way is positive feedback, and calibration then stops on the quarter-period point.
     - drift = 1 lowers the code and drift = 0 raises it.
     - Logic bench cases aligning_code_5 and aligning_code_11 end on codes 4 and 12, within one code (`make logic`). The planted fault calibration_reversed reverses the step, and the bench's two cases fail on it.
   * - DR5
     - blocks lock and lock time
     - The three-trial band search kept one end of the bracket by a threshold. At 1.71 V the chosen band could not reach 600 MHz and the retry chose it again.
     - A fourth trial, bands about 1.12× apart, and a band step on fallback time-out.
     - Logic bench cases band_edge_count_31 and band_edge_count_32 (target 0.5 % above a band edge, both count phases, six seeds) keep the nearer band. The model bench's lock_time runs the RTL from reset at every corner and ratio.
   * - DR6
     - degrades spur
     - Fallback lock from counts alone left vi 4 to 6 mV off when it was frozen, and calibration cancelled that drift with the trim.
     - 48 cycles of fallback settling before calibration (lengthened to 128 by R2 below).
     - Logic bench case unsettled_vi_ss passes. The plant settles faster than the ss poles of the review's case, so this case does not yet stress the settle time (pending row review-r2).
   * - DR7
     - blocks lock row definition
     - The injected integral path corrects slowly, so a short run measured its vi preset.
     - cp_int pumps four times harder while inj_en is set, vi is preset to the equilibrium within 1 mV, and the loop bench prints its residual drift and settling cycle.
     - The loop bench presets vi to the model's equilibrium and prints residual_drift_ps and settle_cycle. The recorded tt run started 10 mV high (`LOOP_VI_OFFSET=0.01 make loop`, a development run on the working tree before commit da57275) reported itself unsettled, with 3.9 ps a cycle of drift and lock_error_ps 180.4, as the review expects at a boost that leaves a slow mode of about 20 cycles (finding DR14).
   * - DR8
     - blocks fallback bandwidth
     - With f_c at 1.5 MHz the closed-loop bandwidth sat at 2.4 MHz, and wide pump steps could not hold bandwidth and phase margin at every corner.
     - f_c near 1.3 MHz, f_z near 0.3 MHz, K_V set by the V-to-I's gm, pump steps of at most 15 %.
     - Model bench at every corner, worst of ratios and window ends (CI run of commit f26f47e): phase margin 66.4, 60.2 and 64.3 degrees at tt, ss and ff, met. Bandwidth 3.47, 5.60 and 4.76 MHz, over 3.0 MHz, because K_V at the window's low end is high (finding DR16); the row stands on the pending list. The recorded run at the four spread extremes is not run yet.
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
     - Model bench lock_time_us from the RTL sequence against the plant, aligning codes 4.5 and 11.5: 12.0, 12.6 and 11.4 µs at tt, ss and ff, met (CI run of commit f26f47e).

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
     - Logic bench case ring_1pct_off loses lock within the accumulated-error rule, and second_loss_steps_band steps the band (`make logic`).
   * - R2
     - blocks spur at ss
     - At ss with K_V −10 %, I_I −15 % and C_I +10 %, vi is frozen 2.24 µs after a 9 % band-search error with 34 ps a cycle of drift left, which calibration then trims in.
     - Fallback settle lengthened from 48 to 128 cycles, and the model's RTL run checks the calibrated code against the aligning delay at every corner from the worst band-search error.
     - Fallback settle is 128 cycles in rtl/siclo_ctrl.sv. The logic bench's unsettled_vi_ss case passes but does not stress it, because the plant settles faster than the review's ss poles. Held as pending row review-r2.
   * - R3
     - blocks lock over temperature
     - A band chosen cold has 2 to 3 % of tuning left, and the ring's frequency at fixed current moves several percent up to 105 °C, so vi can leave the window and lock is lost in service.
     - Budget this drift, compensate the bias current for it, and add a ring figure for a band chosen at one temperature and supply extreme and run at the other.
     - Ring bench row window_margin: the band chosen for 800 MHz at each temperature and supply extreme, run at the opposite one, leaves 79.9, 79.2 and 59.2 mV in the window (CI run of commit f26f47e). The ring bench also ran at the specification's crossings, every row met (a development run on the working tree before commit da57275, design note on the ring at the crossings).
   * - R4
     - misstates bandwidth, margin and jitter
     - Pump codes picked per corner by the benches are codes the chip can't pick, because every pump register resets to 0x33.
     - Benches read the pump codes from the register reset table.
     - The loop, fallback, pulse and model benches and the plant take the pump codes from the register reset table (siclo/registers.py), and the logic bench's register_reset case reads 0x0B, 0x80 and 0x33 back from the RTL.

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
     - cp_int now has a replica branch whose amplifier sets the dn current equal to the up current at the output voltage, a two-stage dump buffer within 0.25 mV of the output, and matched switches.
     - Pump bench rows pump_zero and pump_zero_window (both window ends, codes 0, 3 and 7, boost on and off): pump_zero_abs_ps 6.3, 7.0 and 4.5 ps at tt, ss and ff, both rows met (CI run of commit f26f47e).
   * - L2
     - blocks calibration at ff
     - The replica's copy of outbuf was driven rail to rail and ran 160 ps short at ff.
     - The replica's outbuf copy is driven by a sixteenth of a ring stage, powered from a follower on the ring's virtual supply vr.
     - Pulse bench aligning code within 8 ± 4 at every corner, ratio and window end, trim margin 144.8, 204.1 and 6.8 ps at tt, ss and ff (row trim_cover met), except the ff aligning code at ratio 12 and the window bottom, 6.48 codes from 8 (CI run of commit f26f47e).
   * - L3
     - degrades spur and jitter
     - β was 0.30 at tt and 0.14 at ss.
     - Not mended. The injection switch is unchanged.
     - Pulse bench beta 0.169, 0.172 and 0.284 at tt, ss and ff; the loop bench's pump-off fit reads 0.270, 0.166 and 0.388 (CI run of commit f26f47e). Below 0.25 at tt and ss, so row injection_strength_low stands on the pending list. The sweep's fit moved by 0.036 at half the time step (a development run on the working tree before commit da57275).
   * - L4
     - blocks lock
     - A pulse 160 ps from its crossing collapsed stage 1's swing and fb slipped by six ring periods.
     - No change was needed in this sweep. outbuf has no hysteresis yet.
     - Pulse bench sweeps the pulse over one ring period in 17 positions at every corner: divider_slips 0 at tt, ss and ff (CI run of commit f26f47e).
   * - L5
     - blocks CI
     - The loop bench took 32 CPU minutes at tt, 12 of them for presets.
     - The oscillator, trim and sensor measurements run on decks of their own; the core's free run and pump-off run are sessions of their own, each with a search for the first fb edge; every bench prints its CPU minutes.
     - CPU minutes by bench and corner in the CI run of commit f26f47e: loop 30.8, 30.9, 31.7; fallback 22.4, 22.1, 21.7; pulse 8.9, 8.7, 9.6; model 3.7, 3.5, 4.1; ring 2.1, 1.9, 2.2; pump 1.0, 1.0, 1.4; logic 0.2, about 225 in all with the faults. The loop, fallback and pulse benches are over the plan's shares (pending row cpu-shares).
   * - L6
     - blocks lock and spur figures
     - Edge times read at a 25 or 50 ps step moved the calibrated code between runs and misplaced ref_pfd by 4.7 ps for a cycle.
     - The trim and sensor decks use reltol=1e-4 and trtol=1, and the whole core runs at a 10 ps step (design note on edge tolerances).
     - Loop bench at half the time step (`LOOP_STEP_SCALE=0.5`, tt, a development run on the working tree before commit da57275): lock_error_ps moved by 0.28 ps, spur by 0.6 dB, and the per-cycle error by at most 0.28 ps over the last 20 cycles. The 10.6 ps of the earlier hand run came from presets measured at the other step (design note on the loop at half step). Pulse bench at half the step: trim steps moved by at most 0.07 ps, but the neutral pulse position moved 6.4 ps and beta 0.036 (pending row review-l6-pulse).
   * - DR12
     - blocks calibration at ff
     - A replica stage on its own band-mirror copy charges its supply to within 0.2 V of vdd and swings rail to rail again.
     - The replica stage runs from the ring's own vr through a follower (6 mV at ss and ff, 1 mV at tt).
     - As L2.
   * - DR13
     - blocks lock over supply and temperature
     - The bias set its current by vmid = 0.6 vdd across a poly resistor, so band 3 moved by −19 % from −40 to 105 °C and −9 % from 1.89 to 1.71 V.
     - A new V-to-I bias from PNP branches (ΔV_BE over a resistor, with V_BE over a second resistor), held by an amplifier, with its own start-up. Pump and pulse currents stay on the poly branch.
     - Ring bench row window_margin, 79.9, 79.2 and 59.2 mV (CI run of commit f26f47e). The V-to-I current moves 0.04 to 0.14 % from 1.71 to 1.89 V. At fixed vi − vmid band 3 holds within 1.3 % at tt and 1.8 % at ff from −40 to 105 °C, and 2.6 % at ss (a development run on the working tree before commit da57275; pending row review-dr13).
   * - DR14
     - blocks CI
     - The injected run's slow mode (about 21 cycles a time constant at tt) makes a settled-plus-20 run about 70 cycles long.
     - The boost is to be chosen with the model so that the slow mode stays within 10 cycles at every corner.
     - Model bench: at the boost of 3.9 measured in cp_int the slow mode is 20 to 32 cycles, and about 11 would keep it within 10 cycles at every corner (CI run of commit f26f47e, pending row review-dr14).
   * - DR15
     - blocks trim cover at ff
     - ±100 ps of replica mismatch needs code 16 at ff.
     - Four codes either way at every corner.
     - As DR1.
   * - DR16
     - blocks fallback bandwidth at ff
     - K_V is 17 to 37 % higher where band search leaves fallback locked 0.18 V below vmid.
     - Not built. The V-to-I's proportional tails are still fixed copies of the bias current.
     - Ring bench K_V on vp at both window ends: 0.97 and 0.51 of f_out a volt at ff. Model bench bandwidth over 3.0 MHz (pending rows fallback_bandwidth and review-dr16).
