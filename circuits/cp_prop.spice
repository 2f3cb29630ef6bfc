.subckt cp_prop vdd vss up upb dn dnb icp_p0 icp_p1 icp_p2 cp_en prop_cut vmid ibn vp

* CONTROL INVERTERS
XMen_p enb cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMen_n enb cp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMcut_p cutb prop_cut vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMcut_n cutb prop_cut vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control

* BIAS INPUT
* A unit array is written as one instance with m for its current and mult for its mismatch,
* and is drawn as that many units.
XMbias ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=21 mult=21 $ 21 units take the 10 uA, one more than the ratio because the legs sit at a higher drain voltage
XMcasc_sink bias_p ibn vss vss sky130_fd_pr__nfet_01v8 w=4.92 l=2 ad=1.4268 as=1.4268 pd=10.42 ps=10.42 $ 2.5 uA for the PMOS cascode bias
XMcasc_pbias bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the cascode gate so the PMOS sources keep about 0.2 V
XMcasc_pcopy bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the PMOS cascode bias, 2.5 uA
XMcasc_nbias bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long, NMOS cascode gate
XMtail_dump tail_dump ibn vss vss sky130_fd_pr__nfet_01v8 w=9.84 l=2 ad=2.8536 as=2.8536 pd=20.26 ps=20.26 $ about 6 uA tail of the dump buffer
XMtail_mid tail_mid ibn vss vss sky130_fd_pr__nfet_01v8 w=9.84 l=2 ad=2.8536 as=2.8536 pd=20.26 ps=20.26 $ about 6 uA tail of the vmid buffer

* CURRENT DAC
* Every leg is built from one repeated 1 um unit because narrow devices carry less current per micron.
XMdac_base gate_p ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 units, always on
XMdac_b0 dac_b0 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
XMsw_b0 gate_p icp_p0 dac_b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XMdac_b1 dac_b1 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 units
XMsw_b1 gate_p icp_p1 dac_b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XMdac_b2 dac_b2 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units
XMsw_b2 gate_p icp_p2 dac_b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
Cgate_p gate_p vss 5f $ wire estimate

* PMOS MIRROR
XMref_p ref_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of the up source, saves three quarters of the reference current
XMref_pc gate_p bias_p ref_p vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
XMup src_up gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ up source, one copy of the reference device, always on
XMup_c node_up bias_p src_up vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
XMup_cut src_up_cut gate_p_cut vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3 $ three more copies, off while prop_cut is set
XMup_cut_c node_up bias_p src_up_cut vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3 $ cascode, three copies
XMcopy_p src_copy gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ feeds the NMOS mirror, 1:1
XMcopy_pc gate_n bias_p src_copy vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
XMoff_p gate_p cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the PMOS gates high while cp_en is low

* NMOS MIRROR
XMref_n ref_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the dn source
XMref_nc gate_n bias_n ref_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMdn src_dn gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn source, one copy of the reference device, always on
XMdn_c node_dn bias_n src_dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMdn_cut src_dn_cut gate_n_cut vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 $ three more copies, off while prop_cut is set
XMdn_cut_c node_dn bias_n src_dn_cut vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 $ cascode, three copies
XMoff_n gate_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the NMOS gates low while cp_en is low
Cgate_n gate_n vss 3f $ wire estimate

* CURRENT CUT
* The three switched copies take their gates through transmission gates, so the copies that stay on
* see no series drop and the ratio stays 4:1 when prop_cut is low.
XMgp_n gate_p_cut cutb gate_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line, carries no dc current
XMgp_p gate_p_cut prop_cut gate_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate line, carries no dc current
XMgp_off gate_p_cut cutb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the switched up copies off
XMgn_n gate_n_cut cutb gate_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line, carries no dc current
XMgn_p gate_n_cut prop_cut gate_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate line, carries no dc current
XMgn_off gate_n_cut prop_cut vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the switched dn copies off
Cgate_p_cut gate_p_cut vss 3f $ wire estimate
Cgate_n_cut gate_n_cut vss 3f $ wire estimate

* STEERING SWITCHES
XMup_out node_up upb vp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, because its channel charge is a fixed offset that does not scale with the code
XMup_dump node_up up dump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the output switch
XMdn_out node_dn dn vp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, passes 28 uA near the top of the window
XMdn_dump node_dn dnb dump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the output switch
Cnode_up node_up vss 2f $ wire estimate
Cnode_dn node_dn vss 2f $ wire estimate
Cvp vp vss 3f $ wire estimate

* DUMP BUFFER
XMdump_in amp_d vp tail_dump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold so the input reaches 0.7 V at ff cold
XMdump_fb dump dump tail_dump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback side of the follower
XMdump_ld amp_d amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMdump_lo dump amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF holds dump through the switching edges
Ctail_dump tail_dump vss 2f $ wire estimate

* VMID BUFFER
XMmid_in mid_a vmid tail_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, same input range as the dump buffer
XMmid_fb mid_b bottom tail_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feedback side of the follower
XMmid_la mid_a mid_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load
XMmid_lb mid_b mid_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load
XMmid_src bottom mid_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6:1, sources up to 30 uA
XMmid_cp mid_c mid_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6:1 into the sink mirror
XMmid_cn mid_c mid_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink mirror diode
XMmid_snk bottom mid_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks up to 30 uA
XCbottom bottom vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2 pF takes the pump edges that pass through C_P
Cmid_a mid_a vss 2f $ wire estimate
Cmid_b mid_b vss 2f $ wire estimate
Cmid_c mid_c vss 2f $ wire estimate
Ctail_mid tail_mid vss 2f $ wire estimate

* LOOP FILTER
XRprop vp bottom vss sky130_fd_pr__res_high_po w=0.69 l=32.9 $ R_P = 16 kOhm
XCprop vp bottom sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ C_P = 0.6 pF

.ends cp_prop
