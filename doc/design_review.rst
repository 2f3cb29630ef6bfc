Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases through the plan by reading and hand calculation, and nothing was simulated at that stage. A second review of the plan added four cases (R1 to R4), and reviews of the first transistor loop, of the revised plan and of the loop at three corners added the rest. These tables keep each finding with its fix and the test or run that covers it now. "Not run yet" means that no run of the project covers the finding so far. Figures of a CI run come from `make test` (`signoff run signoff/siclo.toml`) on a clean clone.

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
     - Pulse bench trim steps 21.1 to 23.0 ps at tt, 34.0 to 36.6 at ss and 13.0 to 14.4 at ff (rows trim_step and trim_monotonic, CI run of commit f26f47e). The loop bench starts from the code that its calibration walk reaches. The recorded ss run with the trim one code late (`LOOP_TRIM_OFFSET=1 make loop CORNER=ss`, a development run on the working tree before commit da57275) read lock_error_ps 16.8 and spur −59.5 dBc, with beta 0.161. On the two-run form, the ss settling run at code 8, one code above the calibrated code 7, with its vi preset recomputed for code 8, read lock_error_ps 6.95 after 60 cycles against 7.17 at code 7, final error −5.13 ps against −5.31 ps, unsettled at 0.133 ps a cycle. Its continuations to 90 cycles are dominated by a step of 14 to 15 ps at each join (12.12 ps after 90 cycles). No transistor run was made at code 8, so the record has no spur figure (doc/attempts, lock at ss).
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
     - The loop bench presets vi to the model's equilibrium and prints residual_drift_ps and settle_cycle. The recorded tt run started 10 mV high (`LOOP_VI_OFFSET=0.01 make loop`, a development run on the working tree before commit da57275) reported itself unsettled, with 3.9 ps a cycle of drift and lock_error_ps 180.4, as the review expects at a boost that leaves a slow mode of about 20 cycles (finding DR14). On the two-run form, the tt settling run started 10 mV above its preset reached −234 ps at cycle 8 and was still moving at −10.7 ps and 0.67 ps a cycle after 60 cycles (doc/attempts, lock at tt).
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

Findings on the loop at three corners
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 12 34 24 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - blocks jitter rows
     - The V-to-I's tails take their gate straight from the 10 µA reference that the band mirror multiplies about 160 times, so the estimates read 22.6, 34.1 and 20.0 ps injected and 47.6, 64.8 and 38.1 ps fallback at tt, ss and ff.
     - I_0 and the vi tails filtered below 10 kHz, with the filter bypassed while vi_rst is set, and the vp tail copy filtered too.
     - Not built and not run yet: a circuit repair. Model bench rows jitter_injected and jitter_fallback stay pending. The model bench's split by source at the worst injected point reads bias and V-to-I 27.5, 32.1 and 22.8 ps at tt, ss and ff against ring 0.7, band mirror 0.8 to 1.3 and R_P 2.6 to 3.4 ps (`make model` at each corner on commits bf8fd5b, 0958ea1 and 392ed29).
   * - C2
     - blocks the lock rows
     - The lock rows counted the undershoot of 32-cycle whole-core runs that still drifted 0.28 to 0.55 ps a cycle.
     - The two-run form: a settling run on fitted behavioural ring, outbufs and dividers until settled plus 20 cycles, then 16 transistor cycles from the settled state with a 50 ps reference step.
     - Loop bench: the settling run (siclo/settling.py) and the transistor run (design notes on the fitted settling deck and on the transistor run with a reference step). With the fitted divider driving fb through the kit buffer (design note on the fitted divider's fb drive) the settling run read lock_error_ps 4.92 at tt (settled, 0.067 ps a cycle) and 7.17 at ss (0.135 ps a cycle after 60 cycles), and the transistor run from the settled state 2.79 and 6.01 ps with no count error (hand runs of the loop bench, doc/attempts, lock at tt and ss). ff did not finish. The bench costs about 110 CPU minutes a corner on this machine, so CI gives no figure yet, and every lock row stands on the pending list.
   * - C3
     - blocks model_agreement
     - The model restarted at the second comparison from the transistor's own error, on design values and with K_V on vp equal to K_V on vi.
     - The model starts at the comparison where the reference moves, from the same state, on this corner's measured pump currents, boost, R_P, C_I and both gains.
     - Loop and fallback step_error_pct, with the model started at the step from the run's own state: 2.4 % at tt and 10.4 % at ss (loop), 19.7 % at tt and 12.7 % at ff (fallback), in hand runs from the presets, then 2.9 % at tt and 12.0 % at ss (loop, from the settled state) and 19.7, 35.7 and 10.5 % at tt, ss and ff (fallback) in hand runs of the benches of commit a577827 (doc/attempts, model agreement). Not yet a CI figure, since neither bench finishes within its limit (pending rows model_agreement and model_agreement_fallback).
   * - C4
     - blocks fallback bandwidth
     - K_V on vp followed a fixed tail while I_v moved ±40 %, and the model read its gains 8 ns after a 0.5 V step of vi, before vbp settled at ss.
     - A weak-inversion vp pair on a copy of I_v and cp_prop's current from the V-to-I core (circuit repair), and gains read after vbp has settled.
     - Model bench: every gain point is a transient of its own from its own operating point, read over its last 8 ns, and prints the largest change of frequency and vbp between the halves of that window (at most 151 ppm and 0.033 mV), with pump currents at both window ends. Bandwidth 3.161, 2.290 and 4.637 MHz at tt, ss and ff, phase margin 67.5, 68.9 and 64.9° (CI run of commit e70fcc2). The circuit repair is not built, so fallback_bandwidth stays pending.
   * - C5
     - blocks injection_strength_low
     - The switch's on-resistance is no stronger than the stage behind it and spreads 2.8 times, so β read 0.17 at tt and ss. Two β definitions differed by up to 0.1.
     - One β definition (the slope at the neutral point). The pulse width following a replica switch unit is a circuit repair.
     - Pulse and model benches take beta as the slope of the phase step within T/32 of the neutral point, from a walk of small steps through it (siclo/pulse.py): 0.197, 0.183 and 0.292 at tt, ss and ff in the pulse bench (CI run of commit e70fcc2), and the loop's pump-off fit read 0.270 at tt (commit 51753ad). The crossing runs are not made yet, and injection_strength_low stays pending.
   * - C6
     - blocks quadrature_mismatch
     - outbuf has no tail and a minimum pair near threshold, so 25 mismatch samples reached 28.8°.
     - A tailed low-threshold PMOS pair (circuit repair).
     - Not built and not run yet: a circuit repair. quadrature_mismatch stays pending.
   * - C7
     - blocks the slow mode and CI
     - The boost ran in the cascoded pump, which lacks headroom at ss at the window's top, and the slow mode stayed at 20.5, 29 and 14.6 cycles.
     - A separate boost branch, and cp_prop cut to a quarter in injected lock (circuit repair). The model on measured pump currents.
     - The model takes the pump currents measured at both window ends (boost 3.77 to 3.89). At that boost the slow mode is 18.4, 22.3 and 17.8 cycles, and the model asks for 6.2 to 7.0 (`make model` at each corner on commits bf8fd5b, 0958ea1 and 392ed29). The boost branch is a circuit repair, not built (pending row review-dr14).
   * - C8
     - degrades the injected jitter estimate
     - The injected transfer took only the edge after each pulse, used β = 0.25, left out the band mirror's noise, and two absolute tests could not fail.
     - Every output edge counted, β measured at the corner, the mirror's noise counted, tests with no absolute tolerance.
     - The injected transfer is the rms over every output edge of the reference cycle, checked against an edge-level sum of a white-FM ring written apart from the model at beta 0.2 and 0.4 (tests/test_model_noise.py). The model bench measures beta at the corner and counts the band mirror's 13 devices through a .noise run at vr. The ISF tests compare with abs=0 and a new test catches a missing factor 2 in the SSB-to-timing conversion. Each new test was run once against its mutation.
   * - C9
     - blocks recovery from a frequency step
     - After a 30 % frequency step the count held exact with vi clipped, calibration failed and the band never moved.
     - vimon and the band step from it (circuit repair).
     - Not built yet. The logic bench keeps frequency_step as a listed miss (row logic_bench pending).
   * - C10
     - degrades lock detection
     - fb's edge sits within a nanosecond of the reference edge in lock, where the first synchroniser flop sampled the Gray count.
     - The first flop samples on the falling reference edge, and the bench gains a mode that puts fb on that edge.
     - Logic bench cases fb_on_reference_edge_n12, _n14 and _n16 put fb's first edge 10 ps from the rising reference edge, where it sits in lock, with the side drawn at p = 0.5 from seeds 1 to 6, and every run reaches injected lock on a near band (`make logic`, commit 39c7d4d). With the first flop moved back to the rising edge, seed 2 fails at every ratio. The bench's mode that holds fb on the falling edge (`benches/logic.py --fb-edge sampling --seeds 12`) fails 11 of 36 cold starts, as the old design did with fb on the rising edge, so no case must pass there (design note on the synchroniser edge).
   * - C11
     - degrades control
     - Writing ctrl.inject = 0 during fallback settle left injection on for 141 cycles.
     - Clearing ctrl.inject drops injection in every state.
     - Logic bench cases inject_cleared_settle, inject_cleared_calibration, inject_cleared_inject_lock and inject_cleared_injected: inj_en falls two cycles after the write and stays low (commit 39c7d4d). With ctrl.inject honoured only in injected mode, the first three fail.
   * - C12
     - degrades the logic bench
     - Only the fast direction of loss of lock was tested, so four mutations passed the bench.
     - Cases for the slow direction and an asserting calibration_fails, each run once against its mutation.
     - Logic bench cases ring_1pct_slow, second_slow_loss_steps_band_up, fast_then_slow_loss, slow_then_fast_loss, calibration_fails (last code 15, band unchanged) and calibration_fails_low (last code 0). Each was run once against its mutation on a scratch copy, and each mutation made its case fail (design note on the logic bench's mutations).
   * - C13
     - sign-off gap
     - The locked ring row extracted_range_high had no configuration and stood on no pending row.
     - A pending row names it until signoff/ring.toml exists.
     - signoff/pending row ring:spec:extracted_range_high.
   * - C14
     - misstates figures
     - Records called a withdrawn V-to-I change in place, options reached signed-off runs from the environment, the R_P fault's header claimed 3 kΩ, and the sensor deck clocked drift from an ideal source.
     - Withdrawn sections marked, options from the command line only, the header corrected, drift clocked through its inverter, one β definition.
     - The attempt records and the two V-to-I design notes say the candidate was withdrawn, beside the tree's CI figures. The benches read no option from the environment, and signoff/siclo.toml passes none ([vars] left empty). The R_P fault's header gives the 19.7 Ω of an operating point at tt. The sensor deck takes drift_clk from a kit inverter. β has the one definition of C5.
   * - C15
     - misstates aligning_code
     - At ff the aligning code was read with the ring free-running at 443 MHz in band 0, a frequency the loop never runs at for 600 MHz.
     - The aligning delay is taken with the ring at N times the reference, in the band that puts the target at each window end.
     - Pulse bench: each ratio and window end runs the ring at N times 50 MHz in the band whose vi for it lies nearest that end inside the window. The aligning code lies 0.78, 1.30 and 2.17 codes from 8 at tt, ss and ff, and the row aligning_code is met (CI run of commit e70fcc2, design note on the aligning delay at N f_ref).

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 12 34 24 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR17
     - blocks lock_transistor and model_agreement
     - The transistor run started at a vi where the whole core drifts 15 to 30 ps a cycle, and the model started on a disturbed comparison.
     - A whole-core free run at the transistor run's step sets the starting vi and the fitted ring's frequency, and the model starts at the step.
     - Loop bench: a whole-core free run at the transistor run's 10 ps step gives the drift-cancelling vi (free drift −32.1 ps a cycle at tt) and the fitted ring's frequency. The transistor run has two unmoved cycles and then the reference 50 ps late, and the model starts at that comparison. The CPU figures are printed by step (design note on the loop's CPU). Hand-run figures only, as for C2 and C3. The transistor run's first comparison still reads 20 to 50 ps off its placed error, because the replica's first edge after the held-off search comes late (design note on the first reference edge of a transistor run).
   * - DR18
     - blocks fallback_phase_margin at ff
     - With cp_prop on the V-to-I core and cp_int on the poly branch the zero moves 2.1 times over process.
     - Both pumps from the V-to-I core (circuit repair).
     - Not built and not run yet: a circuit repair.
   * - DR19
     - misstates power after layout
     - The layout budget scaled the ring current as 2.0/k.
     - The power is carried under the I^0.6 law from measured currents.
     - Not run yet: the ring is not drawn (power row with the extracted ring).
   * - DR20
     - degrades spur and trim at ss
     - Cutting cp_prop's current on the edge that freezes vi leaves 14 to 18 ps a cycle of drift.
     - The cut waits for injected lock (circuit repair).
     - Not built and not run yet: a circuit repair. cp_prop's current is not cut in this tree.
   * - DR21
     - degrades service
     - vimon at vmid ± 0.2 V would hop bands while injected, and the fallback after cal_fail was not watched.
     - vhi and vlo at the window's edges, every fallback state watched (circuit repair).
     - Not built and not run yet: a circuit repair.
