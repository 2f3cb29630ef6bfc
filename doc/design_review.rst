Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases through the plan by reading and hand calculation, and nothing was simulated at that stage. A second review of the plan added four cases (R1 to R4), and reviews of the first transistor loop, of the revised plan, of the loop at three corners and of the settled-lock work added the rest. The last review also ran the benches at commit 689dbe0, with a CI run on a clean clone and hand runs of single benches. These tables keep each finding with its fix and the test or run that covers it. "Not yet run" means that no run of the project covers the finding so far. Figures of a CI run come from `make test` (`signoff run signoff/siclo.toml`) on a clean clone, and the attempts at each missed row are in doc/attempts/.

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
     - Pulse bench rows aligning_code and trim_cover at every corner, ratio and window end, with the ring at N times the reference (C15). Met in the CI run of commit e70fcc2: the aligning code lies 0.78, 1.30 and 2.17 codes from 8 and the trim margin is 149.0, 195.3 and 82.3 ps at tt, ss and ff. The ff miss of the CI run of commit f26f47e came from a ring read at 443 MHz (doc/attempts/aligning_code.md).
   * - DR2
     - blocks spur
     - An early/late kit flip-flop put the calibration zero 70 to 130 ps away from the integral pump's zero at ss.
     - No flip-flop. The integral pump's charge goes to a sense capacitor while cpi_hold is set, and a clocked comparator reads its sign.
     - Pump bench prints the drift sensor's zero beside the pump's zero: offset 4.0, 4.5 and 1.8 ps at tt, ss and ff (CI run of commit f26f47e). The pulse bench prints both too. The logic bench's case sensor_offset_10ps ends locked.
   * - DR3
     - blocks spur
     - A residual timing offset τ makes the ring drift by βτ/(1 − β) a cycle. Steps of 80 ps with β up to 0.7 gave −17 to −27 dBc.
     - β held at 0.25 to 0.35, trim steps at most 40 ps at ss and at least 10 ps at ff, and the loop run starts from the code that calibration would reach.
     - Pulse bench trim steps 21.1 to 23.0 ps at tt, 34.0 to 36.6 at ss and 13.0 to 14.4 at ff (rows trim_step and trim_monotonic, CI runs of commits f26f47e and e70fcc2). The loop bench starts from the code that its calibration walk reaches. The recorded ss run with the trim one code late was made on the two-run form and read lock_error_ps 6.95 after 60 cycles, unsettled, with no transistor run and so no spur figure (doc/attempts/review-loop-records.md, pending row review-loop-records).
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
     - The loop bench presets vi to the model's equilibrium and prints residual_drift_ps and settle_cycle. The recorded tt run started 10 mV above its preset reports itself unsettled, at −10.7 ps and 0.67 ps a cycle after 60 cycles of the settling run (doc/attempts/review-loop-records.md, pending row review-loop-records).
   * - DR8
     - blocks fallback bandwidth
     - With f_c at 1.5 MHz the closed-loop bandwidth sat at 2.4 MHz, and wide pump steps could not hold bandwidth and phase margin at every corner.
     - f_c near 1.3 MHz, f_z near 0.3 MHz, K_V set by the V-to-I's gm, pump steps of at most 15 %.
     - Model bench at every corner, worst of ratios and window ends (CI run of commit e70fcc2). The phase margin is 67.5, 68.9 and 64.9 degrees at tt, ss and ff, met. The bandwidth is 3.161, 2.290 and 4.637 MHz, missed at tt and ff because K_V on vp is high at the window's low end (finding DR16, pending row fallback_bandwidth, doc/attempts/fallback_bandwidth.md). The recorded run at the four spread extremes is not yet run.
   * - DR9
     - blocks range and power
     - The band plan ignored the extracted ring, which can run at 0.45 to 0.8 of its bare schematic.
     - Layout target of at least 0.7, re-centring from the extracted ring, power carried at 2.0/k mA.
     - Not yet run (no layout).
   * - DR10
     - blocks band overlap or range at ss
     - An NMOS-input V-to-I can't follow vi down to 0.5 V at 1.71 V and 105 °C.
     - The control window is what the pumps and the V-to-I both follow, at least 0.5 V wide at ss, vmid at its centre.
     - Ring bench prints K_V of every band at both ends of the window at tt, ss and ff. Rows range_low, range_high and band_overlap read 418.9, 390.6 and 442.5 MHz, 1184.4, 1024.3 and 1363.7 MHz, and 10.93, 6.12 and 17.90 % at tt, ss and ff, all met (CI runs of commits f26f47e and e70fcc2).
   * - DR11
     - cosmetic
     - The lock-time table missed the ninth calibration window.
     - 688 cycles (13.8 µs).
     - Model bench lock_time_us runs the RTL sequence against the plant at every ratio: 10.56, 11.20 and 10.40 µs at tt, ss and ff, met (CI run of commit e70fcc2).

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
     - Ring bench row window_margin: the band chosen for 800 MHz at each temperature and supply extreme, run at the opposite one, leaves 79.9, 79.2 and 59.2 mV in the window (CI runs of commits f26f47e and e70fcc2). The ring bench also ran at the specification's crossings, every row met (a development run on the working tree before commit da57275, design note on the ring at the crossings).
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
     - Pump bench rows pump_zero and pump_zero_window (both window ends, codes 0, 3 and 7, boost on and off): pump_zero_abs_ps 6.3, 7.0 and 4.5 ps at tt, ss and ff, both rows met (CI runs of commits f26f47e and e70fcc2).
   * - L2
     - blocks calibration at ff
     - The replica's copy of outbuf was driven rail to rail and ran 160 ps short at ff.
     - The replica's outbuf copy is driven by a sixteenth of a ring stage, powered from a follower on the ring's virtual supply vr.
     - Pulse bench aligning code and trim margin at every corner, ratio and window end, met in the CI run of commit e70fcc2 (trim margin 149.0, 195.3 and 82.3 ps at tt, ss and ff). In the CI run of commit f26f47e the ff margin was 6.8 ps and the code at ratio 12 and the window bottom lay 6.48 codes from 8, read with the ring at 443 MHz (C15).
   * - L3
     - degrades spur and jitter
     - β was 0.30 at tt and 0.14 at ss.
     - The switch conducts more at ss without passing 0.35 at ff. This is a circuit repair and is not built, so the injection switch is unchanged.
     - Pulse bench beta, the slope at the neutral point: 0.197, 0.183 and 0.292 at tt, ss and ff (CI run of commit e70fcc2), below 0.25 at tt and ss, so the row injection_strength_low stands on the pending list (doc/attempts/injection_strength_low.md). The loop bench's fit reads another β (finding E3).
   * - L4
     - blocks lock
     - A pulse 160 ps from its crossing collapsed stage 1's swing and fb slipped by six ring periods.
     - The divider must count correctly wherever the pulse lands. The sweep needed no circuit change.
     - Pulse bench sweeps the pulse over one ring period in 17 positions at every corner and counts the fb periods. The count of commit 2731004 reads 0 at tt, ss and ff from the saved sweeps of the CI run of commit e70fcc2, whose own count read 2 at tt from fb edges 1 to 3 ps from a clk0 edge (doc/attempts/divider_slips.md). outbuf has no hysteresis.
   * - L5
     - blocks CI
     - The loop bench took 32 CPU minutes at tt, 12 of them for presets.
     - The oscillator, trim and sensor measurements run on decks of their own, the core's free run and pump-off run are sessions of their own, each with a search for the first fb edge, and every bench prints its CPU minutes. The CPU table is set by DR14 and E1.
     - Every bench prints its CPU minutes. The loop bench still stops at its 24-minute time-out in CI (CI runs of commits e70fcc2, c86d82a and 689dbe0), and a hand run at tt of 689dbe0 took 36.4 CPU minutes against its aim of 25 (pending row cpu-shares, doc/attempts/cpu-shares.md).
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
     - Ring bench row window_margin, 79.9, 79.2 and 59.2 mV (CI runs of commits f26f47e and e70fcc2). The V-to-I current moves 0.04 to 0.14 % from 1.71 to 1.89 V. At fixed vi − vmid band 3 holds within 1.3 % at tt and 1.8 % at ff from −40 to 105 °C, and 2.6 % at ss (a development run on the working tree before commit da57275; pending row review-dr13).
   * - DR14
     - blocks CI
     - The injected run's slow mode (about 21 cycles a time constant at tt) makes a settled-plus-20 run about 70 cycles long.
     - The boost is chosen with the model so that the slow mode stays within 10 cycles at every corner, and the CPU table is rebuilt for 200 CPU minutes in all, faults included (later set by E1).
     - Model bench row slow_mode (at most 10 cycles), a row of the project's own: 7.16, 7.47 and 4.16 cycles at tt, ss and ff with the boost branch of C7 measured at 13.86, 13.85 and 13.91, where the model, with the V-to-I's lag and searched from below, asks for 4.05, 5.70 and 6.07 (`signoff sim signoff/siclo.toml model --corner CORNER --out FOLDER` at tt, ss and ff, commit 96b0cca, hand runs). Before the lag was in the model it read 6.94, 8.08 and 3.92 cycles (commit c2a211c). At the old boost of 3.9 it read 18.3, 22.1 and 17.9 cycles (CI run of commit e70fcc2, doc/attempts/review-dr14.md). The loop bench prints the settling cycle and its CPU minutes.
   * - DR15
     - blocks trim cover at ff
     - ±100 ps of replica mismatch needs code 16 at ff.
     - Four codes either way at every corner.
     - As DR1.
   * - DR16
     - blocks fallback bandwidth at ff
     - K_V is 17 to 37 % higher where band search leaves fallback locked 0.18 V below vmid.
     - The proportional input's gm follows I_v: the vp pair runs in weak inversion on a copy of I_v.
     - Model bench bandwidth at both window ends and every ratio: 1.595 to 1.792, 1.303 to 1.408 and 1.939 to 2.248 MHz at tt, ss and ff, phase margin 58.95, 59.67 and 56.27 degrees, with K_V on vp from the step on vp, the V-to-I's lag and C_I 12.5 pF (`signoff sim signoff/siclo.toml model --corner CORNER --out FOLDER` at tt, ss and ff, commit 96b0cca, hand runs). With the gain runs' K_V on vp and C_I 10 pF it read 1.779 to 1.999, 1.445 to 1.546 and 2.186 to 2.609 MHz and 58.26, 56.60 and 58.57 degrees (commit c2a211c). Before the repair the ring bench read K_V on vp of 0.97 and 0.51 of f_out a volt at the two window ends at ff, and the model bench 4.637 MHz at ff (CI run of commit e70fcc2).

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
     - I_0, the vi tails and a fixed sink take their gate through 2 MOhm of poly, a 4 kHz corner with the sinks' own gate capacitance, shorted while vi_rst is set. The vp tail copy takes its gate through 4 MOhm and 5 pF, shorted while copy_track is set (design note on the tail copy's filter). Model bench rows jitter_injected 5.64, 5.74 and 4.32 ps and jitter_fallback 9.99, 10.90 and 9.31 ps at tt, ss and ff (`signoff sim signoff/siclo.toml model --corner CORNER --out FOLDER` at each corner, commit 96b0cca, hand runs; 5.66, 6.05 and 4.32 ps and 9.58, 10.43 and 8.89 ps on commit c2a211c, before K_V on vp was read from the step and C_I raised to 12.5 pF). The split by source at tt, worst point, reads bias and V-to-I 4.93 ps injected and 8.90 ps fallback against 27.5 and 48.6 ps before the repair (doc/attempts/jitter_injected.md). With the copy's filter, `signoff sim benches/phase_noise.toml jitter --corner tt,ss,ff -D jitter_mode=inject` (commit acac4b1) reads 5.61, 5.70 and 4.33 ps, and the copy's noise referred to vi at 1 MHz falls from 12.6 to 8.1 nV/√Hz at tt. What is left is the copy's tail device, still above a tenth of the ring's own (pending item vtoi-copy-noise).
   * - C2
     - blocks the lock rows
     - The lock rows counted the undershoot of 32-cycle whole-core runs that still drifted 0.28 to 0.55 ps a cycle.
     - The two-run form: a settling run on fitted behavioural ring, outbufs and dividers until settled plus 20 cycles, then 16 transistor cycles from the settled state with a 50 ps reference step.
     - Loop bench rows lock, lock_typical, lock_settled, lock_transistor and lock_count at every corner, all met in the CI run of commit 50a0786: the settling run read lock_error_ps 3.80, 3.51 and 2.70 ps and drifted 0.032, 0.041 and 0.001 ps a cycle at tt, ss and ff, and the transistor run read 1.09, 2.97 and 6.10 ps with no count error (README results table).
   * - C3
     - blocks model_agreement
     - The model restarted at the second comparison from the transistor's own error, on design values and with K_V on vp equal to K_V on vi.
     - The model starts at the comparison where the reference moves, from the same state, on this corner's measured pump currents, boost, R_P, C_I and both gains.
     - Loop and fallback step_error_pct, with the model started at the step from the run's own state, on the corner's measured values. CI run of commit 50a0786: loop 5.9, 2.6 and 4.2 %, fallback 1.3, 7.2 and 3.0 % at tt, ss and ff, all met (doc/attempts/model_agreement.md, doc/attempts/model_agreement_fallback.md).
   * - C4
     - blocks fallback bandwidth
     - K_V on vp followed a fixed tail while I_v moved ±40 %, and the model read its gains 8 ns after a 0.5 V step of vi, before vbp settled at ss.
     - A weak-inversion vp pair on a copy of I_v and cp_prop's current from the V-to-I core (circuit repair), and gains read after vbp has settled.
     - Model bench: every gain point is a transient of its own from its own operating point, read over its last 8 ns, and prints the largest change of frequency and vbp between the halves of that window, with pump currents at both window ends. With the weak-inversion vp pair and both pumps half on the V-to-I core the worst bandwidth was 1.999, 1.445 and 2.609 MHz at tt, ss and ff and the phase margin 58.26, 56.60 and 58.57° (`signoff sim signoff/siclo.toml model --corner tt,ss,ff`, commit c2a211c), against 3.161, 2.290 and 4.637 MHz before (CI run of commit e70fcc2). K_V on vp is now read from a step on vp as the loop sees it in lock, with the tail copy's gate unmoved, and the model carries the V-to-I's lag of 1.28, 1.78 and 0.98 ns. The phase margin fell to 54.7, 53.7 and 53.8°, and C_I went from 10 to 12.5 pF, which gives 1.595, 1.303 and 2.248 MHz and 58.95, 59.67 and 56.27° (`signoff sim signoff/siclo.toml model --corner CORNER --out FOLDER` at tt, ss and ff, commit 96b0cca, hand runs; design note on K_V on vp read with the tail copy following). The model bench reads C_I and C_P from the kit's model: 12.43, 13.93 and 11.00 pF and 0.602, 0.679 and 0.530 pF. Pump bench rp_ip 0.343, 0.365 and 0.325 V (`signoff sim signoff/siclo.toml pump --corner tt,ss,ff --out FOLDER`, commit 96b0cca, hand run).
   * - C5
     - blocks injection_strength_low
     - The switch's on-resistance is no stronger than the stage behind it and spreads 2.8 times, so β read 0.17 at tt and ss. Two β definitions differed by up to 0.1.
     - One β definition (the slope at the neutral point). The pulse width following a replica switch unit is a circuit repair.
     - Pulse and model benches take beta as the slope of the phase step within T/32 of the neutral point, from a walk of small steps through it (siclo/pulse.py): 0.197, 0.183 and 0.292 at tt, ss and ff in the pulse bench (CI run of commit e70fcc2). The loop bench still fits a secant, which read 0.270, 0.168 and 0.388 in the design review's hand runs (E3). The crossing runs are not made yet, and injection_strength_low stays pending.
   * - C6
     - blocks quadrature_mismatch
     - outbuf has no tail and a minimum pair near threshold, so 25 mismatch samples reached 28.8°.
     - A tailed low-threshold PMOS pair (circuit repair).
     - Not built and not yet run: a circuit repair. quadrature_mismatch stays pending.
   * - C7
     - blocks the slow mode and CI
     - The boost ran in the cascoded pump, which lacks headroom at ss at the window's top, and the slow mode stayed at 20.5, 29 and 14.6 cycles.
     - A separate boost branch, and cp_prop cut to a quarter in injected lock (circuit repair). The model on measured pump currents.
     - cp_int's boost is a branch of its own, switched by inj_en, with low-threshold sources, no cascode and its own replica, at 13 times the base current. The model bench measures the boost at 13.4 to 14.2 at both window ends and reads the slow mode given under DR14. Pump bench pump_zero_window with the boost on at codes 0 and 7 at both window ends and code 3 at vmid: 6.72, 7.65 and 4.14 ps at tt, ss and ff (`signoff sim signoff/siclo.toml pump --corner CORNER`, commit e21595c, and the same on commit 96b0cca). cp_prop's cut reads 0.251 of its current at every corner (design note on cp_prop's cut).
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
     - Logic bench cases fb_on_reference_edge_n12, _n14 and _n16 put fb's first edge 10 ps from the rising reference edge, where it sits in lock, with the side drawn at p = 0.5 from seeds 1 to 6, and every run reaches injected lock on a near band (`make logic`, commit 39c7d4d). With the first flop moved back to the rising edge, seed 2 failed at every ratio. Since every count rule allows a count of one (finding E5), that mutation no longer fails any case, because a count read one early is within the rule (doc/notes/logic-synchroniser-edge.md). The sampling-edge cases of E5 now cover the synchroniser.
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
     - The attempt records and the two V-to-I design notes say the candidate was withdrawn, beside the tree's CI figures. The benches read no option from the environment, and signoff/siclo.toml passes none ([vars] left empty). The R_P fault's header gives the 19.7 Ω of an operating point at tt. The sensor deck takes drift_clk from a kit inverter. β has the one definition of C5 in the pulse and model benches, and the loop bench's fit is a second one (finding E3).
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
     - Loop bench: a whole-core free run at the transistor run's 10 ps step gives the drift-cancelling vi (free drift −32.1 ps a cycle at tt) and the fitted ring's frequency. The transistor run has two unmoved cycles and then the reference 50 ps late, and the model starts at that comparison. The CPU figures are printed by step (design note on the loop's CPU). A prime pulse before the search brings the first comparison of the fallback runs within 3.7 ps of its target, but in injected mode it reads 42.6 ps off (commit 1359b6d, design note on the first reference edge of a transistor run). Hand-run figures only, as for C2 and C3. F2 replaces the two unmoved cycles.
   * - DR18
     - blocks fallback_phase_margin at ff
     - With cp_prop on the V-to-I core and cp_int on the poly branch the zero moves 2.1 times over process.
     - Both pumps from the V-to-I core (circuit repair).
     - Each pump input takes one V-to-I core unit and half a poly unit. The core alone put R_P I_P at 0.385 V at ss and 0.269 V at ff, outside 0.33 V ± 15 %, and the mix reads 0.343, 0.365 and 0.325 V at tt, ss and ff in the pump bench (commit e21595c, design note on the pumps' current). Phase margin in the model bench under C4.
   * - DR19
     - misstates power after layout
     - The layout budget scaled the ring current as 2.0/k.
     - The power is carried under the I^0.6 law from measured currents.
     - Not yet run: the ring is not drawn (power row with the extracted ring).
   * - DR20
     - degrades spur and trim at ss
     - Cutting cp_prop's current on the edge that freezes vi leaves 14 to 18 ps a cycle of drift.
     - The cut waits for injected lock (circuit repair).
     - The logic sets prop_cut only in injected lock, and the logic bench checks in every trace that it follows injected lock (case prop_cut_injected_only). The loop bench cuts cp_prop in its injected settling and transistor runs and not in its pump-off, sensor or fallback runs. Loop bench with the cut (`signoff sim signoff/siclo.toml loop --corner tt` and `--corner ss`, commit 3b2909e): reference spur −48.62 and −48.52 dBc, calibrated codes 7 and 9 against predicted codes of 7.82 and 8.66, lock_error_ps 0.63 and 1.91.
   * - DR21
     - degrades service
     - vimon at vmid ± 0.2 V would hop bands while injected, and the fallback after cal_fail was not watched.
     - vhi and vlo at the window's edges, every fallback state watched (circuit repair).
     - Not built and not yet run: a circuit repair.

Points of the same review that were taken into the plan without an ID of their own:

- The vp tail copy's filter is bypassed with vi_rst like the tails' filter. The copy has a filter and a bypass of its own instead, on copy_track, as F5 asks.
- β is held at both ends of the control window. The pulse bench reads β at 800 MHz in one band, so both ends are not yet run.
- The boost may need 12 to 14 at ss with β at 0.35. The model's cycle map on the parameters of the model bench's runs, with β set to 0.35, asks for 12.83 at ss with cp_prop at full current and 9.98 with the cut, against the 13.4 measured (design note on the model's boost, commit e21595c).
- The split of the jitter estimate by source is run with the filter in before any further noise change. Run at tt on commit d368d7c (doc/attempts/jitter_injected.md), and the next change cut the tail sinks' noise against I_v by a factor of 1.4.

Findings on the settled-lock work
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 12 34 24 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - E1
     - blocks every loop row in CI
     - In the CI run of 689dbe0 the loop bench stopped at its 24-minute time-out at tt, ss and ff, so the eight loop rows had no CI figure, and the pending list quoted hand runs of a tree never committed (a577827 with the fitted divider of 163975c). The settling deck holds 616 transistors against the whole core's 1011, and it saves mainly by its step governor (45 points a nanosecond against 100), which cannot serve the transistor ring (87 ps of crossing drift in 19 periods at a 50 ps step).
     - Unit arrays as one instance with m=N mult=N (1011 to 786 transistors, 13.7 to 10.6 ms a time point, crossings within 0.03 ps). Held-off searches end at the second fb edge. Time-outs of at most 40 minutes with a third in hand, so the loop bench aims at 25 CPU minutes a corner, and the whole of .ci/run within 60 minutes on 8 cores. The boost repair of C7 shortens the settling run.
     - CI run of commit a6a9aee on a clean clone: .ci/run took 56.8 minutes of wall time, every bench finished at every corner, and each printed its CPU by step. The loop bench took 32.1, 34.0 and 32.2 CPU minutes at tt, ss and ff and the fallback bench 17.9, 18.5 and 20.0, with the whole core on KLU (design note on bench CPU on a slower machine), so the loop bench is over its 25-minute aim and the pending row cpu-shares holds that (doc/attempts, cpu-shares).
   * - E2
     - misstates lock_settled
     - The settling run continues an unsettled run 15 cycles at a time up to 90, and each continuation restarts the deck from vi and vp alone, which steps the error by 14 to 15 ps at ss. A hand run at ss for the review settled from −17 to −4.45 ps by cycle 59 (0.136 ps a cycle, unsettled), each join stepped it to about +10 ps, and the bench printed a drift of −0.359 ps a cycle, which signoff cannot judge against the row's lone maximum.
     - A fixed count of cycles and no continuation. An unsettled run says so in residual_drift_ps.
     - CI run of commit 50a0786: the model planned 66, 80 and 90 cycles at tt, ss and ff, and the runs settled from cycle 25, 27 and 20 with residual_drift_ps 0.032, 0.041 and 0.001 and no continuation (doc/attempts/lock_settled.md).
   * - E3
     - misstates β, the fit and the step comparison
     - One circuit has two β. The loop bench's secant of e[n+1] against e[n], from a pump-off run started 100 ps off at the nearest code, reads 0.27 to 0.285 at tt, and the pulse bench's slope within T/32 of the neutral point reads 0.215. The review's hand runs read 0.270, 0.168 and 0.388 in the loop's fit and 0.215, 0.183 and 0.291 in the pulse bench at tt, ss and ff (the pulse bench at 689dbe0 reads 0.196 at tt). The secant feeds the model's step, whose equations take the slope, and at ff the model given 0.388 decays faster than the transistors, so step_error_pct read 26.2 %.
     - The loop bench measures β as the pulse bench does, at the run's own trim code. The fitted ring's phase response follows the measured shape where one pull cannot. The transistor run prints the effective β from its own decay.
     - Loop bench β by the pulse bench's method at the run's code, 0.216, 0.186 and 0.284 at tt, ss and ff (CI run of commit 50a0786), and the fitted deck's own 0.216, 0.184 and 0.297 by the same method in the same run (doc/notes/loop-settling-length-and-beta.md). The transistor run's effective β read 0.426, 0.258 and 0.575 against the model's 0.408, 0.249 and 0.606, and model_agreement 5.9, 2.6 and 4.2 %. With a sine of slope β the model missed at tt (20.9 %), because fb is launched by the clock edge of the crossing under the pulse, which moves about twice as far as the ring's phase; the model now reads the pulse's own comparison from that edge's measured step (design note on the model's pull after a 50 ps step, doc/attempts/model_agreement.md).
   * - E4
     - blocks model_agreement_fallback, misstates fallback_bandwidth
     - The CI run of 689dbe0 read 17.1, 30.6 and 10.9 %. After the 50 ps step the transistor fallback loop removes 22, 17 and 29 % of the error in the first cycle at tt, ss and ff, the model 18, 11 and 25 %, and the transistor loop overshoots to +8.9, +15.0 and +5.7 ps where the model reaches +2.9, +1.6 and +3.2 ps. The model's proportional gain reads 1.2 to 1.5 times low, and if the transistors are right the ss bandwidth is near 3.4 MHz, not 2.29.
     - K_V on vp read on the whole core at the run's operating point. The model starts from the run's own state including its frequency offset. Both print the first cycle's correction, and the bandwidth row follows the gain that the transistors show.
     - Fallback bench step_error_pct and first-cycle correction at every corner, model bench bandwidth. Hand runs of the fallback bench with the model started from the run's fitted rest read 2.1, 4.0 and 4.8 % at tt, ss and ff, with first-cycle corrections of 17.5 against 17.3, 11.6 against 10.8 and 26.5 against 24.6 % (commit b3c6ed4, time-out raised in a scratch copy). K_V on vp read on the whole core agrees with the deck within 0.8 % at tt and ss, so the excess correction came from the run's frequency offset (doc/attempts/model_agreement_fallback.md, fallback_bandwidth.md). With the V-to-I's repair (`signoff sim signoff/siclo.toml fallback --corner tt,ss,ff`, commit c2a211c) step_error_pct reads 8.8, 4.5 and 5.2 % and the first-cycle corrections 14.4 against 12.7, 8.3 against 8.4 and 16.5 against 17.7 %, within 10 % at ss and ff and 12 % apart at tt. K_V on vp now comes from a step on vp as the loop sees it in lock, which the tail copy does not follow (0.930, 0.953 and 0.902 of the gain runs' reading), and the model carries the V-to-I's lag of a pole and a delay read from the same step; C_I is 12.5 pF. `signoff sim signoff/siclo.toml fallback --corner CORNER --out FOLDER` at tt, ss and ff (commit 96b0cca) reads step_error_pct 4.1, 2.7 and 5.3 % and first-cycle corrections of 10.5 against 11.4, 7.1 against 7.5 and 15.6 against 15.6 %, within 8, 5 and 0 %, so the bandwidth and phase margin rows stand on gains the transistors confirm (design note on K_V on vp read with the tail copy following; doc/attempts/model_agreement_fallback.md).
   * - E5
     - degrades lock detection
     - The case asked for by C10 was built with fb on the rising edge, not the sampling edge. With fb on the falling edge (`python3 benches/logic.py --fb-edge sampling --check` at 689dbe0) n12 and n14 never reach injected lock, and n16 locks on band 2 at cycle 900 against 768, because a sampled Gray count is uncertain by one, fallback lock never sees two exact windows, and the 400-cycle time-out steps the band the wrong way. The mutation that puts the first flop back on the rising edge is caught by one seed in six.
     - Fallback lock accepts a count within one over two windows taken together, whose samples telescope. The sampling-edge case runs at every ratio over at least 12 seeds.
     - Logic bench cases fb_on_sampling_edge_n12, _n14 and _n16, 12 seeds each, lock on the right band at cycle 466 or 498 (`signoff sim signoff/siclo.toml logic --corner tt`, commit e0253ef). The exact fallback-lock rule put back fails 3 seeds at every ratio (doc/notes/logic-bench-mutations.md).
   * - E6
     - costs CI
     - rp_swapped reruns the model bench at three corners (about 15 CPU minutes on a quiet machine, 43 on a loaded one) to catch a swapped R_P.
     - A row of the project's own on the pump deck that a swapped R_P breaks, for the fault.
     - The pump bench's own row rp_ip (R_P I_P within 0.33 V ± 15 %) reads 0.326, 0.308 and 0.345 V at tt, ss and ff, and 0.4 mV with the patch applied (`signoff sim signoff/siclo.toml pump`, working tree on commit 689dbe0; doc/notes/pump-rp-ip.md). The fault rp_swapped fails that row, and caught it in the CI run of commit 50a0786 (faults 3 of 3).
   * - E7
     - degrades control and its tests
     - Dropping CAL_WAIT from the states where a cleared ctrl.inject drops injection passes the bench, and removing the partial-window term passes all 31 cases. rst_n is released with no synchroniser. band, trim, icp_i and icp_p leave the logic through a multiplexer (pump_i[band]) and can glitch, although the source says none does. The half-cycle path from the falling-edge synchroniser flop is unconstrained.
     - Cases for both mutations, a reset synchroniser, every analog control from a flip-flop, and the half-cycle path in the flow's constraints.
     - Logic bench cases edge_across_window_restart, inject_cleared_calibration_wait and reset_release, each run once against its mutation (doc/notes/logic-bench-mutations.md), and a test that every analog control is a flip-flop output in Yosys (tests/test_logic_rtl.py), which fails on the old RTL. The half-cycle path is not constrained yet, because the flow is not built.
   * - E8
     - misstates results
     - The README's table came from the CI run of e70fcc2, which ended SIGNOFF FAIL, and from hand runs of trees no longer in the repository. It showed step_error_pct 2.9 at tt where the tree read 18.1, and it left out ten rows of the limits file. The pending list cited records that did not hold its figures (slow mode 18.3, 22.1 and 17.9 cycles against a record's 22, 32 and 15). This table contradicted itself at DR1, L2, DR8, L3, L5, DR14, C2 and C3, and withdrawn V-to-I records read as current in their text. make isf and make jitter build their own kit header without the tool's start-up file, which moved ss ring frequencies by 0.2 to 0.45 MHz.
     - The README's results table is generated from one CI run by a committed script, with every row of the limits file and each figure with its run. One attempts record a missed row, its current state first. The jitter and ISF targets run on the sign-off tool's header.
     - doc/results.py writes the README's table between its markers from a whole run's spec/values.csv, spec/table.md and report.json, checks the run's inputs against the commit, and fails on a missing or garbled input (tests/test_results.py). The attempts records are one a row and hold the figures that the pending list quotes, and the rows of this table name one latest figure each. make isf and make jitter run as command benches of benches/phase_noise.toml under `signoff sim`, so their decks include the tool's header and start-up file (doc/notes/phase-noise-kit-header.md).
   * - E9
     - structure
     - siclo/session.py holds 1065 lines and 59 definitions (deck texts, the runner, the presets, the transistor run, its figures and the model comparison), and settling.py calls back into it.
     - Split by job, so that each file has one and each bench main reads as its procedure.
     - Reading. siclo/session.py is split into decks (deck texts and the runner), core (whole-core runs), preset_runs (preset measurements), transistor (the transistor run and its figures) and comparison (the model comparison), and settling.py imports from them.
   * - E10
     - degrades the model's tests and comparison
     - The all-edges known answer compares within 4 %, so a transfer that reads every edge one ring period late (1.4 % and 3.0 % high at β 0.2 and 0.4) passes, where a Monte Carlo sum lands within 0.4 % of the exact value. The step comparison passes K_V on vi as the same value at both window ends although its docstring says both are measured.
     - The known answer as a closed-form sum, or a tolerance that catches that shift, and both window ends' gains measured and used.
     - The all-edges known answer is a closed-form sum held within 0.1 %, and a copy that reads every edge one ring period late fails it at β 0.2 and 0.4 (doc/notes/model-edge-known-answer.md). The loop and fallback benches measure K_V on vi and vp at both window ends and pass both to the model.

Findings on the revised plan after the settled-lock work
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 12 34 24 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - blocks the loop rows in CI
     - A loaded tt run already takes 36 CPU minutes, and merging the unit arrays saves about a quarter. At ss the settling run drifted 0.135 ps a cycle after 60 cycles, so it needs about 85. A boost that shortens the slow mode also collects more charge, so it shortens the run by about a sixth at tt, not a third. A third in hand covers a slowdown of 1.5 times, not the 2 to 3 seen between machines.
     - The settling run's count of cycles is fixed before it starts, from the model's slow mode and start at the corner on the bench's own measured parameters. The budget is judged by CI on a clean clone.
     - CI run of commit 50a0786: every bench printed its CPU by step at every corner, the settling runs were planned at 66, 80 and 90 cycles, and .ci/run took 43.1 minutes of wall time on 8 cores. The loop bench took 27.3 to 32.6 CPU minutes a corner, over its aim of 25 (doc/attempts/cpu-shares.md).
   * - F2
     - can block model_agreement
     - Two unmoved cycles give one difference, and the first is disturbed (42 ps off at tt). Under injection the phase is held, so a slope is not the offset. At 5 ps a cycle and β 0.25, two cycles from rest read 2.8 ps a cycle, and the model would rest at 8.4 ps while the run heads for 15.
     - Four unmoved cycles, the first dropped, with the rest error and frequency offset fitted through the model's own cycle map.
     - Loop and fallback step_error_pct. The fallback bench's hand runs above fit a drift of 2.0, 2.5 and 1.0 ps a cycle over the unmoved cycles, with a misfit of 0.07 to 0.12 ps (doc/notes/transistor-run-rest-drift.md).
   * - F3
     - misstates model_agreement by up to 2 times
     - step_error_pct divides by the first comparison after the step, which moves with the rest error and the first pulse (25 to 75 ps), so one 6 ps mismatch reads 8 % or 24 %. A 17 ps denominator once printed 443 %.
     - Divide by the 50 ps step, the scale of the response.
     - Loop and fallback step_error_pct, now divided by the 50 ps step (tests/test_transistor_run.py). The fallback bench's hand runs are under F2.
   * - F4
     - blocks the logic row
     - Injected lock asks for an exact 64-cycle count, so with fb on the sampling edge half the runs miss it once (832 cycles) or recalibrate (about 1240 cycles, 24.8 µs).
     - Injected lock accepts a count within one over 64 cycles, as every count rule allows for the sampled count's uncertainty.
     - Logic bench sampling-edge cases at every ratio, 12 seeds each (commit e0253ef). The exact injected-lock rule put back makes 5 or 6 seeds a ratio need 96 to 160 counting cycles (doc/notes/logic-bench-mutations.md).
   * - F5
     - degrades start-up and the fallback bandwidth
     - The vp copy's filter bypass ends with vi_rst, but vi then settles up to 0.18 V low (I_v 29 % low), and a 40 µs copy still carries three quarters of that at injected lock. Fallback lock, settle and calibration then run with K_V on vp 1.3 to 1.4 times design at ff, the case that DR16 removed.
     - The bypass has a control of its own, on from reset and after every band step until fallback settle ends and off in every steady state, or the copy is sized unfiltered.
     - The copy's filter is shorted by copy_track, the logic's seventh mode bit, from reset and after every band step until fallback settle ends. The logic bench checks copy_track in every trace, and a band step out of lock must set it again (commit 4e43f93). The start-up bench (`make startup`, commit 69ea78a) settles bias and both gates of the V-to-I by 2.13 µs at ss, tt and ff, against band search's end at 4.20 µs (design note on the V-to-I filter's start-up). Model bench bandwidth at both window ends under C4.

Findings of the calibration step on transistors
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 12 34 24 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - G1
     - blocks calibration
     - In CAL_WAIT the sensor's reset passed pump charge to vmid, 50 to 76 mV low at tt and ss (commit 86427a7), so drift read 0.
     - Reset to a follower of vmid.
     - Rows calibration_low, calibration_high and make calibration-lock.
