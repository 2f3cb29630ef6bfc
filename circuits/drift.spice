.subckt drift vdd vss sense vmid drift_rst clk drift

* RESET REFERENCE
* The reset ties sense and hold to a follower of vmid, not to vmid. In CAL_WAIT the integral pump,
* boost included, drives sense through the reset, and vmid is the V-to-I's reference on a 38 kOhm
* divider, so its charge must go into the follower.
XMref_tail ref_tail vmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail biased from vmid like the preamplifier's, long for 2 to 6 uA over corners
XMref_in ref_a vmid ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, input at vmid
XMref_fb ref_b rst_ref ref_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feedback side of the follower
XMref_la ref_a ref_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load
XMref_lb ref_b ref_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load
XMref_src rst_ref ref_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ four units, sources up to four times the tail
XMref_cp ref_c ref_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ four units into the sink mirror
XMref_cn ref_c ref_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink mirror diode
XMref_snk rst_ref ref_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks up to four times the tail
XCref rst_ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF takes the pump's pulses
Cref_a ref_a vss 2f $ wire estimate
Cref_b ref_b vss 2f $ wire estimate
Cref_c ref_c vss 2f $ wire estimate
Cref_tail ref_tail vss 1f $ wire estimate
Crst_ref rst_ref vss 2f $ wire estimate, follower to both reset switches

* RESET
XMrst_inv_p rstb drift_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMrst_inv_n rstb drift_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMrst_sense_n sense drift_rst rst_ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties sense to the follower
XMrst_sense_p sense rstb rst_ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties sense to the follower
XMrst_hold_n hold drift_rst rst_ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same switch as sense, so its charge injection cancels
XMrst_hold_p hold rstb rst_ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same switch as sense

* SENSE AND REFERENCE CAPACITORS
XCsense sense vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 $ 0.25 pF
XChold hold vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 $ holds vmid at release, matches sense so kickback is common mode

* PREAMPLIFIER
* The latch is driven through a preamplifier because its kickback, up to 60 mV on the sense capacitor, otherwise upsets the pump's dump node and moves the sensed zero by about 20 ps.
XMpre_tail pre_tail vmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail biased from vmid, a few uA
XMpre_in_s pre_n sense pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ large area for a few mV of offset
XMpre_in_h pre_p hold pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ large area for a few mV of offset
XMpre_ld_n pre_n pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load, low gm for a gain of a few
XMpre_ld_p pre_p pre_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load, low gm for a gain of a few
Cpre_n pre_n vss 2f $ wire estimate
Cpre_p pre_p vss 2f $ wire estimate
Cpre_tail pre_tail vss 1f $ wire estimate

* STRONGARM LATCH
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluates on clk high
XMin_sense stack_s pre_p tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense side, driven by the preamplifier output that rises with sense
XMin_hold stack_h pre_n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold side
XMcross_ns latch_s latch_h stack_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XMcross_nh latch_h latch_s stack_h vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XMcross_ps latch_s latch_h vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XMcross_ph latch_h latch_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XMcharge_ls latch_s clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XMcharge_lh latch_h clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XMcharge_ss stack_s clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XMcharge_sh stack_h clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
Ctail tail vss 2f $ wire estimate
Cstack_s stack_s vss 1f $ wire estimate
Cstack_h stack_h vss 1f $ wire estimate
Clatch_s latch_s vss 2f $ wire estimate
Clatch_h latch_h vss 2f $ wire estimate

* SR LATCH AND OUTPUT
Xbuffer_s latch_s vss vss vdd vdd set sky130_fd_sc_hd__inv_1 $ keeps the latch load independent of the stored state
Xbuffer_h latch_h vss vss vdd vdd clear sky130_fd_sc_hd__inv_1 $ keeps the latch load independent of the stored state
Xlatch_q clear driftb vss vss vdd vdd drift_int sky130_fd_sc_hd__nor2_1
Xlatch_qb set drift_int vss vss vdd vdd driftb sky130_fd_sc_hd__nor2_1
Xout driftb vss vss vdd vdd drift sky130_fd_sc_hd__inv_1
Xbalance drift_int vss vss vdd vdd balance sky130_fd_sc_hd__inv_1 $ loads drift_int like driftb
Cset set vss 1f $ wire estimate
Cclear clear vss 1f $ wire estimate
Cdrift_int drift_int vss 1f $ wire estimate
Cdriftb driftb vss 1f $ wire estimate

.ends drift
