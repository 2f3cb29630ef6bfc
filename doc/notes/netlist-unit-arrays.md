# Unit arrays as single kit instances

Every array of identical kit devices in parallel on the same nodes is one instance with m=N mult=N. ngspice evaluates such an instance once, so a time point of the whole core costs less, while the layout still draws N units and the instance's comment keeps the unit count and the reason for the size.

Both parameters are needed. ngspice's m scales the instance's currents and charges. The kit's mult enters only the mismatch term, where a unit's threshold spread is divided by the square root of l w mult. mult alone therefore leaves the current of one unit, and m alone gives the whole array the mismatch of one unit. Our own subcircuits never take m, and their instances stay repeated.

## Merged arrays

| Block | Instance | Units | Device |
|---|---|---|---|
| bias | xq2 | 8 | pnp_05v5_W3p40L3p40 |
| cp_int | XMbias | 17 | nfet_01v8 |
| cp_int | XMdac_base, XMdac_b1, XMdac_b2 | 7, 2, 4 | nfet_01v8 |
| cp_int | XMboost_base, XMboost_b0, XMboost_b1, XMboost_b2 | 21, 3, 6, 12 | nfet_01v8 |
| cp_int | XMdb_src, XMdb_snk | 8, 4 | pfet_01v8_lvt, nfet_01v8 |
| cp_int | XCint | 4 | cap_mim_m3_1 |
| cp_prop | XMbias | 21 | nfet_01v8 |
| cp_prop | XMdac_base, XMdac_b1, XMdac_b2 | 7, 2, 4 | nfet_01v8 |
| cp_prop | XMup, XMup_c | 4, 4 | pfet_01v8_lvt |
| cp_prop | XMdn, XMdn_c | 4, 4 | nfet_01v8 |
| pulsegen | xmir, xmirr, xbt | 4, 16, 8 | nfet_01v8 |

The trim loads and their switches in pulsegen are not arrays in this sense, because every unit has a switch node of its own.

The benches' clock loads were two sky130_fd_sc_hd__clkbuf_16 cells on clk0 and clk90 whose outputs drive nothing. They are now a bench-side subcircuit, clock_load, holding the cell's own transistors from the kit's netlist with the 4 input and 16 output fingers merged. It is used by the whole-core and oscillator decks (LOADS in siclo/decks.py), benches/ring.sp and benches/quad.sp. The kit cells that drive signals, in the core and in the pump deck, are kept as the kit draws them.

## Transistor count

We count kit MOSFETs after expanding the hierarchy, kit cells included.

| Block | Before | After |
|---|---|---|
| pulsegen | 207 | 182 |
| cp_int | 147 | 73 |
| cp_prop | 86 | 44 |
| every other block | 491 | 491 |
| Whole core | 931 | 790 |
| Two clock loads | 80 | 8 |
| Whole core with its clock loads | 1011 | 798 |

The bias block keeps 27 MOSFETs, and its nine PNP instances become two. The design review's scratch copy reached 786 because it also merged the parallel fingers inside the multi-finger kit cells of the core (nand3_2 in pulsegen, the two buf_2 and the inv_2 that clocks the comparator), 12 devices in all. Those stay kit cells.

## Runs

Before is commit 689dbe0, whose circuits equal those of 21f1cb6. After is commit 286e805. Every run is `signoff sim signoff/siclo.toml BENCH --corner tt`. For loop and fallback the time-out was raised to 120 minutes in an uncommitted copy of the configuration, and the after runs of quad, pulse and model used `-j 1`. The logic bench simulates no netlist and was not rerun.

The machine was shared with other simulations throughout, and the load was not the same before and after, so the CPU figures below are only a guide. A whole-core time point cost about 40 ms here before the change, where the review measured 13.7 ms on a quieter machine.

| Bench | CPU minutes before | CPU minutes after |
|---|---|---|
| ring | 5.36 | 2.91 |
| pump | 3.85 | 2.32 |
| quad, nominal run | 0.63 | 0.17 |
| quad, 25 mismatch samples | 17.33 | 7.03 |
| pulse | 14.44 | 12.13 |
| model | 10.72 | 10.17 |
| loop | 88.66 | 65.20 |
| fallback | 42.45 | 33.09 |

| Whole-core transistor run | ms a time point before | ms a time point after |
|---|---|---|
| loop | 40.31 | 26.58 |
| fallback | 40.80 | 30.53 |

## Figures that moved

Every figure printed at tt is listed at the end of this note. These moved by more than their printed resolution.

| Bench | Figure | Before | After |
|---|---|---|---|
| ring | f_b4_lo_mhz | 739.348 | 739.36 |
| ring | kv_b4_lo_mhz_per_v | 539.17 | 538.942 |
| ring | kv_b6_hi_mhz_per_v | 439.125 | 439.293 |
| ring | kv_b7_lo_mhz_per_v | 576.053 | 575.964 |
| ring | six more K_V figures | | within 0.043 MHz/V |
| pump | pump_zero_ps | -4.87628 | -4.91119 |
| pump | pump_zero_abs_ps | 6.30593 | 6.23932 |
| pump | prop_zero_ps | -5.33232 | -5.37484 |
| pump | overlap_ps | 298.764 | 298.534 |
| pump | vp_step_mv | 0.196106 | 0.198173 |
| pump | sensor_zero_ps | -3.57508 | -3.39253 |
| pump | sensor_offset_ps | 1.3012 | 1.51866 |
| quad | ring_error_deg | 0.0214543 | 0.0214552 |
| pulse | trim_step_min_ps | 21.08 | 21.02 |
| pulse | trim_step_max_ps | 22.96 | 22.98 |
| model | gamma_dc | 0.2308 | 0.2304 |
| loop | trim_step_min_ps | 21.43 | 21.37 |
| loop | lock_error_ps | 5.13 | 4.91 |
| loop | residual_drift_ps | 0.074 | 0.056 |
| loop | settle_cycle | 22 | 21 |
| loop | settling_final_error_ps | -4.06 | -3.99 |
| loop | transistor_start_error_ps | 38.51 | 38.56 |
| loop | transistor_error_ps | 2.76 | 3.19 |
| loop | transistor_final_error_ps | -1.68 | -1.98 |
| loop | spur_dbc | -53.02 | -53.13 |
| loop | step_error_pct | 18.1 | 17.4 |

No printed figure of the fallback bench moved. We traced every move above to the solver rather than to the circuit.

- The operating points agree. With both netlists at the same codes, every node of bias, cp_int, cp_prop, vtoi and pulsegen agreed to the 7 printed digits except one inside the retiming flip-flop (0.5 uV). At the pump deck's sensor state every node agreed within 4 pV except two floating nodes inside the PFD's stacked pairs (13 nV).
- The whole core agrees when it starts from the same state. The fallback bench's free run (127 ns at the 10 ps step) put fb, ref_pfd and the stage-1 crossings within 0.002 ps of the unmerged run. The loop bench's transistor deck, run by hand on the merged netlist from the unmerged run's start state (vi, vp and the reference placement), put all 17 fb and ref_pfd edges within 0.001 ps and the 265 clk0 edges within 0.005 ps over 323 ns.
- At tighter tolerances the decks converge on each other, while the bench settings themselves carry far larger errors. The table below reruns each deck by hand with only reltol (and for trim the step) changed.

| Deck | Figure | Unmerged | Merged | Unmerged at the bench's own setting |
|---|---|---|---|---|
| pump, reltol 1e-6 | pump_zero_ps | -3.17477 | -3.17837 | -4.87628 |
| pump, reltol 1e-6 | pump_zero_abs_ps | 4.50051 | 4.50073 | 6.30593 |
| pump, reltol 1e-6 | prop_zero_ps | -3.66499 | -3.66799 | -5.33232 |
| pump, reltol 1e-6 | vp_step_mv | 0.134264 | 0.134381 | 0.196106 |
| ring sweep, reltol 1e-5 | f_b4_lo_mhz | 740.102 | 740.1 | 739.348 |
| ring sweep, reltol 1e-5 | kv_b4_lo_mhz_per_v | 536.07 | 536.126 | 539.17 |
| ring sweep, reltol 1e-5 | largest K_V difference (MHz/V) | | 0.079 | |
| trim, reltol 1e-6, 10 ps step | largest inj edge difference (ps) | | 0.005 | 0.485 |
| ISF kicks, reltol 1e-6 | largest stage-1 crossing difference (ps) | | 0.002 | 27.7 |

The last column of the difference rows compares the unmerged deck at the bench's setting with the same deck at the tight one. The bench's own setting moved each of these by far more than the merge did (1.7 ps on the pump zero, 0.75 MHz on a ring frequency, up to 0.49 ps on a trim edge, and 27.7 ps on a free-running crossing after 204 periods). The model bench's kick deck, from which gamma_dc comes, differs between the netlists only in the bias PNP array, since its clock loads are capacitors. At the bench's setting its stage-1 crossings differed between the netlists by up to 0.028 ps. Reordering the lines of the unmerged netlist, which changes only the order of floating-point sums, moved the pump figures by as much as the merge did (pump_zero_abs_ps 6.49267, sensor_zero_ps -3.60361).

Three figures need more than that.

- overlap_ps integrates a 0 or 1 signal over the solver's own time points, so it is only good to about the local step, and it read 297.775 and 297.086 ps at reltol 1e-6.
- sensor_zero_ps depends on a comparator decision at zero input. The bench releases drift_rst at 1 ns with sense and hold equal, and the comparator evaluates until 2 ns, so its decision (and its kickback on sense) is set by roundoff. The bench then reads its reference sample at 1.9 ns. In the runs at reltol 1e-6 the unmerged netlist's comparator set drift low and the merged one's set it high, and sense minus hold at 1.9 ns read -0.153 and -0.102 mV. From 11 ns on the two runs agree within 0.001 mV. Reordering the merged netlist's lines brought back the unmerged outcome, and gmin lowered to 1e-16 in the unmerged netlist gave the merged one. The 0.05 mV step is about 0.35 ps of sensor zero, so the pump bench's sensor_zero_ps carries that much from the first decision alone, whatever the netlist.
- The loop bench's settling figures follow from its fitted ring. The preset decks moved by parts per million (f_zero 0.804378227 and 0.804375949 GHz, the fitted delay 757.045 and 756.990 ps), the fit then stopped after two iterations instead of three, and the fitted pull came out 1.71319 instead of 1.71397. The settling run, and the transistor run that starts from its end (vi 1.101472 against 1.101448 V, reference placed 0.08 ps differently), moved with it. Started from the same state, the transistor run agrees as shown above.

## Mismatch samples

A merged array draws one mismatch sample where N units drew N, and the draws of the instances after it shift, so each of the 25 quad samples changes. The spread should not. The quad deck's only merged devices are the bias PNPs and the clock loads, and neither should move the clocks' spacing or duty. The bias current is taken up by the band and vi that the bench sets for 800 MHz in every sample, and a load's mismatch barely changes its input capacitance. We ran two more seeds (`--seed 2` and `--seed 3`) of both netlists to judge the change, the unmerged ones on a checkout of 21f1cb6.

| Netlist | Seed | Quadrature mean (deg) | Quadrature sigma (deg) | Quadrature worst (deg) | Duty mean (%) | Duty sigma (%) | Duty range (%) |
|---|---|---|---|---|---|---|---|
| unmerged | 1 | 10.92 | 6.56 | 28.77 | 53.79 | 3.00 | 42.37 to 58.39 |
| merged | 1 | 12.55 | 6.90 | 28.55 | 52.08 | 4.71 | 43.59 to 60.54 |
| unmerged | 2 | 12.66 | 6.94 | 31.03 | 53.76 | 3.76 | 46.79 to 60.89 |
| merged | 2 | 13.25 | 9.00 | 34.99 | 53.86 | 3.97 | 42.25 to 60.27 |
| unmerged | 3 | 13.26 | 8.83 | 43.27 | 54.17 | 3.17 | 46.94 to 59.59 |
| merged | 3 | 13.57 | 5.57 | 29.18 | 53.58 | 3.33 | 47.26 to 59.20 |

Over the 75 samples of each netlist the quadrature error reads 12.28 and 13.12 degrees in the mean with a sigma of 7.47 and 7.21, and the duty cycle 53.91 and 53.18 % with a sigma of 3.29 and 4.06. The means differ by less than their sampling error (Welch test, p = 0.48 and 0.23). The duty sigma reads 23 % wider on the merged netlist, mostly from seed 1, which an F test puts at a 7 % chance between equal spreads (Levene's test 20 %). We read the spreads as equal. Both rows miss their limits by far with either netlist.

A fourth seed was started on both netlists and is not counted. On the merged netlist one sample made no progress and was stopped at its 30-minute time-out, and on the unmerged netlist one sample's ngspice was found held stopped by the operating system (state T), so that run was ended by hand.

## Every printed figure

The ring bench's band figures are the frequency (MHz) and K_V on vi (MHz/V) at both window ends.

| Band | f low before | f low after | f high before | f high after | K_V low before | K_V low after | K_V high before | K_V high after |
|---|---|---|---|---|---|---|---|---|
| 0 | 418.912 | 418.913 | 572.862 | 572.861 | 349.274 | 349.274 | 259.513 | 259.513 |
| 1 | 516.406 | 516.406 | 698.559 | 698.559 | 418.714 | 418.714 | 305.035 | 305.033 |
| 2 | 599.848 | 599.848 | 804.901 | 804.901 | 468.088 | 468.087 | 342.232 | 342.232 |
| 3 | 673.592 | 673.592 | 897.75 | 897.749 | 501.826 | 501.825 | 370.68 | 370.653 |
| 4 | 739.348 | 739.36 | 980.059 | 980.059 | 539.17 | 538.942 | 392.84 | 392.835 |
| 5 | 799.878 | 799.878 | 1054.5 | 1054.5 | 557.751 | 557.753 | 415.667 | 415.679 |
| 6 | 855.059 | 855.059 | 1122.34 | 1122.33 | 570.925 | 570.922 | 439.125 | 439.293 |
| 7 | 906.68 | 906.676 | 1184.43 | 1184.43 | 576.053 | 575.964 | 470.671 | 470.714 |

| ring | Before | After |
|---|---|---|
| vmid_v | 1.07976 | 1.07976 |
| f_min_mhz | 418.912 | 418.913 |
| f_max_mhz | 1184.43 | 1184.43 |
| overlap_min_pct | 10.9323 | 10.9323 |
| kv_vp_band | 3 | 3 |
| kv_vp_lo_mhz_per_v | 482.54 | 482.54 |
| kv_vp_hi_mhz_per_v | 376.52 | 376.52 |
| kv_vp_lo_per_v | 0.686629 | 0.686629 |
| kv_vp_hi_per_v | 0.420009 | 0.420009 |
| band_800_cold_high | 3 | 3 |
| margin_800_cold_high_in_hot_low_mv | 151.55 | 151.55 |
| band_800_hot_low | 4 | 4 |
| margin_800_hot_low_in_cold_high_mv | 116.98 | 116.98 |
| band_800_cold_low | 4 | 4 |
| margin_800_cold_low_in_hot_high_mv | 79.8812 | 79.8812 |
| band_800_hot_high | 3 | 3 |
| margin_800_hot_high_in_cold_low_mv | 197.567 | 197.567 |
| window_margin_mv | 79.8812 | 79.8812 |
| cpu_minutes | 5.36 | 2.91 |

| pump | Before | After |
|---|---|---|
| vmid_v | 1.07871 | 1.07871 |
| pump_zero_ps | -4.87628 | -4.91119 |
| pump_zero_abs_ps | 6.30593 | 6.23932 |
| prop_zero_ps | -5.33232 | -5.37484 |
| overlap_ps | 298.764 | 298.534 |
| vp_step_mv | 0.196106 | 0.198173 |
| sensor_zero_ps | -3.57508 | -3.39253 |
| sensor_offset_ps | 1.3012 | 1.51866 |
| cpu_minutes | 3.85 | 2.32 |

| quad (nominal run) | Before | After |
|---|---|---|
| band | 3 | 3 |
| vi_offset_mv | 17.1064 | 17.1064 |
| f_mhz | 799.984 | 799.984 |
| spacing_rise_deg | 89.6369 | 89.6369 |
| spacing_fall_deg | 90.4069 | 90.4069 |
| duty_clk0_pct | 52.1048 | 52.1048 |
| duty_clk90_pct | 52.3186 | 52.3186 |
| quad_error_deg | 0.406862 | 0.406863 |
| duty_pct | 52.3186 | 52.3186 |
| ring_error_deg | 0.0214543 | 0.0214552 |
| ring_duty_pct | 50.0201 | 50.0201 |
| cpu_minutes | 0.63 | 0.17 |

| pulse | Before | After |
|---|---|---|
| trim_step_max_ps | 22.96 | 22.98 |
| trim_step_min_ps | 21.08 | 21.02 |
| trim_margin_ps | 147.8 | 147.8 |
| aligning_code | 7.26 | 7.26 |
| aligning_code_distance | 0.74 | 0.74 |
| beta | 0.196 | 0.196 |
| neutral_offset_ps | -18.3 | -18.3 |
| pulse_width_ps | 267.5 | 267.5 |
| pulse_width_spread_ps | 5.5 | 5.5 |
| divider_slips | 0 | 0 |
| sweep_pulses | 17 | 17 |
| sweep_gap_pct | 13.6 | 13.6 |
| pump_zero_ps | -2.5 | -2.6 |
| pump_zero_abs_ps | 2.5 | 2.6 |
| sensor_zero_ps | 1.5 | 1.4 |
| sensor_offset_ps | 4.0 | 4.0 |
| simulations | 27 | 27 |
| time_points | 78911 | 78888 |
| cpu_trim_minutes | 1.88 | 1.39 |
| cpu_ring_minutes | 9.49 | 8.50 |
| cpu_sensor_minutes | 3.06 | 2.23 |
| cpu_minutes | 14.44 | 12.13 |

| model | Before | After |
|---|---|---|
| vmid_v | 1.0787 | 1.0787 |
| i_int_ua | 6.295 | 6.295 |
| boost | 3.880 | 3.880 |
| rp_ip_v | 0.3892 | 0.3892 |
| r_p_kohm | 19.077 | 19.077 |
| i_prop_ua | 20.402 | 20.402 |
| i_int_low_ua | 6.309 | 6.309 |
| boost_low | 3.893 | 3.893 |
| rp_ip_low_v | 0.3892 | 0.3892 |
| i_int_high_ua | 6.261 | 6.261 |
| boost_high | 3.813 | 3.813 |
| rp_ip_high_v | 0.3892 | 0.3892 |
| beta | 0.221 | 0.221 |
| neutral_offset_ps | -16.1 | -16.1 |
| gamma_dc | 0.2308 | 0.2304 |
| gamma_rms | 0.3832 | 0.3833 |
| fallback_bw_mhz | 3.161 | 3.161 |
| fallback_bw_min_mhz | 2.168 | 2.168 |
| fallback_bw_max_mhz | 3.161 | 3.161 |
| fallback_pm_deg | 67.46 | 67.46 |
| jitter_inject_ps | 27.663 | 27.663 |
| jitter_fallback_ps | 48.873 | 48.873 |
| slow_mode_cycles | 18.33 | 18.33 |
| boost_needed | 6.23 | 6.23 |
| boost_stable_max | 594.4 | 594.4 |
| lock_time_us | 10.56 | 10.56 |
| lock_cycles | 528 | 528 |
| cpu_gains_minutes | 1.83 | 1.44 |
| cpu_injection_minutes | 6.30 | 6.10 |
| cpu_noise_minutes | 2.31 | 2.38 |
| cpu_end_minutes | 0.26 | 0.24 |
| cpu_minutes | 10.72 | 10.17 |

| loop | Before | After |
|---|---|---|
| band | 3 | 3 |
| vmid_v | 1.0787 | 1.0787 |
| kv_vi_mhz_per_v | 427.6 | 427.6 |
| kv_vp_mhz_per_v | 421.0 | 421.0 |
| i_int_low_ua | 6.309 | 6.309 |
| i_int_boosted_low_ua | 24.558 | 24.558 |
| rp_ip_low_v | 0.3892 | 0.3892 |
| r_p_low_kohm | 19.08 | 19.08 |
| i_int_operating_ua | 6.293 | 6.293 |
| i_int_boosted_operating_ua | 24.403 | 24.403 |
| rp_ip_operating_v | 0.3892 | 0.3892 |
| r_p_operating_kohm | 19.08 | 19.08 |
| i_int_high_ua | 6.261 | 6.261 |
| i_int_boosted_high_ua | 23.875 | 23.875 |
| rp_ip_high_v | 0.3892 | 0.3892 |
| r_p_high_kohm | 19.08 | 19.08 |
| c_i_pf | 9.941 | 9.941 |
| c_p_pf | 0.602 | 0.602 |
| sensor_zero_ps | 1.4 | 1.4 |
| pump_zero_ps | -2.6 | -2.6 |
| sensor_offset_ps | 4.0 | 4.0 |
| free_drift_ps | -32.06 | -32.06 |
| divider_delay_ps | 893.3 | 893.3 |
| replica_delay_ps | 1760.7 | 1760.7 |
| vr_v | 0.9587 | 0.9587 |
| vi_target_v | 1.1015 | 1.1015 |
| predicted_code | 7.76 | 7.76 |
| trim_step_max_ps | 22.07 | 22.08 |
| trim_step_min_ps | 21.43 | 21.37 |
| beta | 0.270 | 0.270 |
| settled_code | 8 | 8 |
| settled_error_ps | 40.8 | 40.8 |
| calibrated_code | 6 | 6 |
| trim_code | 6 | 6 |
| vi_preset_v | 1.1014 | 1.1014 |
| lock_error_ps | 5.13 | 4.91 |
| residual_drift_ps | 0.074 | 0.056 |
| settle_cycle | 22 | 21 |
| settling_cycles | 60 | 60 |
| settling_final_error_ps | -4.06 | -3.99 |
| transistor_start_vi_v | 1.1014 | 1.1015 |
| transistor_start_error_ps | 38.51 | 38.56 |
| transistor_error_ps | 2.76 | 3.19 |
| count_errors | 0 | 0 |
| spur_dbc | -53.02 | -53.13 |
| power_mw | 5.985 | 5.985 |
| transistor_final_error_ps | -1.68 | -1.98 |
| transistor_run_ms_per_point | 40.31 | 26.58 |
| step_error_pct | 18.1 | 17.4 |
| model_slow_mode_cycles | 19.9 | 19.9 |
| model_aligning_code | 6.13 | 6.13 |
| simulations | 27 | 27 |
| time_points | 141965 | 142005 |
| cpu_oscillator_minutes | 1.84 | 1.13 |
| cpu_pumps_minutes | 7.10 | 7.12 |
| cpu_free_run_minutes | 6.65 | 6.10 |
| cpu_injection_minutes | 13.81 | 11.08 |
| cpu_settling_minutes | 36.11 | 24.45 |
| cpu_transistor_minutes | 23.12 | 15.30 |
| cpu_presets_minutes | 22.76 | 19.34 |
| cpu_minutes | 88.66 | 65.20 |

| fallback | Before | After |
|---|---|---|
| band | 3 | 3 |
| vmid_v | 1.0787 | 1.0787 |
| kv_vi_mhz_per_v | 427.6 | 427.6 |
| kv_vp_mhz_per_v | 421.0 | 421.0 |
| i_int_low_ua | 6.309 | 6.309 |
| i_int_boosted_low_ua | 24.558 | 24.558 |
| rp_ip_low_v | 0.3892 | 0.3892 |
| r_p_low_kohm | 19.08 | 19.08 |
| i_int_operating_ua | 6.293 | 6.293 |
| i_int_boosted_operating_ua | 24.403 | 24.403 |
| rp_ip_operating_v | 0.3892 | 0.3892 |
| r_p_operating_kohm | 19.08 | 19.08 |
| i_int_high_ua | 6.261 | 6.261 |
| i_int_boosted_high_ua | 23.875 | 23.875 |
| rp_ip_high_v | 0.3892 | 0.3892 |
| r_p_high_kohm | 19.08 | 19.08 |
| c_i_pf | 9.941 | 9.941 |
| c_p_pf | 0.602 | 0.602 |
| pump_zero_ps | -2.6 | -2.6 |
| free_drift_ps | -32.06 | -32.06 |
| replica_delay_ps | 1760.7 | 1760.7 |
| vi_target_v | 1.1015 | 1.1015 |
| transistor_start_error_ps | 1.10 | 1.10 |
| first_replica_excess_ps | -5.03 | -5.03 |
| lock_error_ps | 8.92 | 8.92 |
| count_errors | 0 | 0 |
| spur_dbc | -71.45 | -71.45 |
| power_mw | 5.849 | 5.849 |
| transistor_final_error_ps | 8.81 | 8.81 |
| transistor_run_ms_per_point | 40.80 | 30.53 |
| step_error_pct | 17.1 | 17.1 |
| model_slow_mode_cycles | 25.3 | 25.3 |
| simulations | 14 | 14 |
| time_points | 92353 | 92321 |
| cpu_oscillator_minutes | 1.77 | 1.03 |
| cpu_pumps_minutes | 2.59 | 2.29 |
| cpu_free_run_minutes | 6.16 | 5.87 |
| cpu_transistor_minutes | 31.90 | 23.87 |
| cpu_presets_minutes | 4.37 | 3.32 |
| cpu_minutes | 42.45 | 33.09 |
