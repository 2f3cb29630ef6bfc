.subckt cp_int vdd vss up upb dn dnb icp_i0 icp_i1 icp_i2 cp_en inj_en cpi_hold vi_rst vmid ibn vi sense

* CONTROL INVERTERS
XMhold_p holdb cpi_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMhold_n holdb cpi_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMrst_p rstb vi_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMrst_n rstb vi_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMen_p enb cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMen_n enb cp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control

* BIAS INPUT
* A unit array is written as one instance with m for its current and mult for its mismatch,
* and is drawn as that many units.
XMbias ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=17 mult=17 $ 17 units take the 10 uA, one more than the ratio because the legs sit at a higher drain voltage
XMcasc_sink bias_p ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA for the PMOS cascode bias
XMcasc_pbias bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the cascode gate so the PMOS sources keep about 0.2 V at 35 uA
XMcasc_pcopy bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the PMOS cascode bias, 2.5 uA
XMcasc_nbias bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long, NMOS cascode gate
XMtail_sink db_tail ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2.4 uA tail of the dump buffer

* CURRENT DAC
* Every leg is built from one repeated 1 um unit because narrow devices carry less current per micron.
XMdac_base gate_p ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 units, always on
XMdac_b0 dac_b0 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
XMsw_b0 gate_p icp_i0 dac_b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XMdac_b1 dac_b1 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 units
XMsw_b1 gate_p icp_i1 dac_b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XMdac_b2 dac_b2 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units
XMsw_b2 gate_p icp_i2 dac_b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch

* BOOST DAC
XMboost_base boost_base ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=21 mult=21 $ 21 units, three times the base
XMsw_boost gate_p inj_en boost_base vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost switch
XMboost_b0 boost_b0 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ 3 units
XMsw_bb0 boost_s0 icp_i0 boost_b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XMsw_be0 gate_p inj_en boost_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
XMboost_b1 boost_b1 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6 $ 6 units
XMsw_bb1 boost_s1 icp_i1 boost_b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XMsw_be1 gate_p inj_en boost_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
XMboost_b2 boost_b2 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12 $ 12 units
XMsw_bb2 boost_s2 icp_i2 boost_b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XMsw_be2 gate_p inj_en boost_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
Cgate_p gate_p vss 5f $ wire estimate

* PMOS MIRROR
XMref_p ref_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide so 35 uA at code 7 boosted still leaves headroom
XMref_pc gate_p bias_p ref_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, same as the up cascode
XMup src_up gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ up source, 1:1
XMup_c node_up bias_p src_up vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, half width to keep node_up light
XMcopy_p src_copy gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ feeds the NMOS mirror diode, 1:1
XMcopy_pc gate_n bias_p src_copy vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
XMrep_p src_rep gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ replica of the up source, 1:1
XMrep_pc rep_up bias_p src_rep vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
XMoff_p gate_p cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the PMOS gates high while cp_en is low

* NMOS MIRROR
XMref_n ref_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, sized for 35 uA with low overdrive
XMref_nc gate_n bias_n ref_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMrep_n src_rdn gate_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ replica of the dn source
XMrep_nc rep_dn bias_n src_rdn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMdn src_dn gate_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ dn source, 1:1
XMdn_c node_dn bias_n src_dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, half width to keep node_dn light
XMoff_n gate_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the NMOS gates low while cp_en is low
Cgate_n gate_n vss 3f $ wire estimate

* REPLICA BRANCH
* A transconductor trims the NMOS mirror's diode current until the replica's dn current equals
* its up current with the replica node at the output voltage. The replica's switches are held on.
XMrep_up rep_up vss rep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the up switch
XMrep_dn rep_dn vdd rep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the dn switch
XCrep rep vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF dominant pole of the trim loop
XMtr_tail tr_tail ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 6 uA, above the largest trim
XMtr_rep tr_a rep tr_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, follows the window's bottom at ss
XMtr_out tr_b out tr_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the other input
XMtr_da tr_a tr_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XMtr_db tr_b tr_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XMtr_push gate_n tr_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ adds the rep side current
XMtr_pb tr_c tr_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the out side current
XMtr_dc tr_c tr_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XMtr_pull gate_n tr_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ removes the out side current
Ctr_a tr_a vss 2f $ wire estimate
Ctr_b tr_b vss 2f $ wire estimate
Ctr_c tr_c vss 2f $ wire estimate
Ctr_tail tr_tail vss 1f $ wire estimate

* STEERING SWITCHES
XMup_out node_up upb out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, because its channel charge is a fixed offset that does not scale with the code
XMup_dump node_up up dump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the output switch
XMdn_out node_dn dn out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small like the up switch, node_dn falls far enough to pass 35 uA at the top of the window
XMdn_dump node_dn dnb dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the output switch
Cnode_up node_up vss 2f $ wire estimate
Cnode_dn node_dn vss 2f $ wire estimate
Cout out vss 2f $ wire estimate

* DUMP BUFFER
* Two stages, so that dump follows out within a millivolt over the whole window.
XMdb_fb db_d dump db_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold so the input reaches the window's bottom at ss
XMdb_in db_o out db_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the feedback input
XMdb_ld db_d db_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMdb_lo db_o db_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMdb_src dump db_o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ eight copies of the load, so db_o sits where db_d does
XMdb_snk dump ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ four copies of the tail, about 10 uA
XCdb_comp db_o dump sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF Miller capacitor
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF holds dump through the switching edges
Cdb_d db_d vss 2f $ wire estimate
Cdb_o db_o vss 2f $ wire estimate
Cdb_tail db_tail vss 1f $ wire estimate

* OUTPUT STEERING
XMvi_n out holdb vi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump to vi
XMvi_p out cpi_hold vi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump to vi
XMsense_n out cpi_hold sense vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump to sense
XMsense_p out holdb sense vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump to sense

* RESET AND CAPACITOR
XMrst_sw_n vi vi_rst vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties vi to vmid
XMrst_sw_p vi rstb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties vi to vmid
XCint vi vss sky130_fd_pr__cap_mim_m3_1 w=35.1 l=35.1 m=4 mult=4 $ C_I, four quarters of 10 pF

.ends cp_int
