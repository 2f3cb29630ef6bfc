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
XMcasc_pbias bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the cascode gate so the PMOS sources keep about 0.2 V at code 7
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

Cgate_p gate_p vss 5f $ wire estimate

* PMOS MIRROR
XMref_p ref_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low overdrive, so the up path keeps its headroom at the window's top
XMref_pc gate_p bias_p ref_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, same as the up cascode
XMup src_up gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ up source, 1:1
XMup_c node_up bias_p src_up vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, half width to keep node_up light
XMcopy_p src_copy gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ feeds the NMOS mirror diode, 1:1
XMcopy_pc gate_n bias_p src_copy vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
XMrep_p src_rep gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ replica of the up source, 1:1
XMrep_pc rep_up bias_p src_rep vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
XMoff_p gate_p cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the PMOS gates high while cp_en is low

* NMOS MIRROR
XMref_n ref_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, wide for a low overdrive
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
XMdn_out node_dn dn out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small like the up switch, node_dn falls far enough to pass 14 units at the top of the window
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

* BOOST CONTROL
XMbon_pa boostb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMbon_pb boostb cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMbon_na boostb inj_en bon_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMbon_nb bon_x cp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMbon_p boost_on boostb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMbon_n boost_on boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMbvi_pa bvib boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMbvi_pb bvib holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMbvi_na bvib boost_on bvi_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMbvi_nb bvi_x holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMbvi_p bvi bvib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMbvi_n bvi bvib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMbse_pa bseb boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMbse_pb bseb cpi_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMbse_na bseb boost_on bse_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMbse_nb bse_x cpi_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
XMbse_p bse bseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
XMbse_n bse bseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control

* BOOST DAC
* The same legs as the base DAC, so the boost follows icp_i exactly.
XMbdac_base bdac_base ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 units, on with the boost
XMbsw_base gate_pb boost_on bdac_base vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost switch
XMbdac_b0 bdac_b0 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
XMbsw_b0 bdac_s0 icp_i0 bdac_b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XMbsw_e0 gate_pb boost_on bdac_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
XMbdac_b1 bdac_b1 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 units
XMbsw_b1 bdac_s1 icp_i1 bdac_b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XMbsw_e1 gate_pb boost_on bdac_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
XMbdac_b2 bdac_b2 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units
XMbsw_b2 bdac_s2 icp_i2 bdac_b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switch
XMbsw_e2 gate_pb boost_on bdac_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
Cgate_pb gate_pb vss 8f $ wire estimate

* BOOST MIRRORS
* No cascodes, because the up source has about 0.26 V at ss with vi at the window's top. The 2:26
* ratio of identical units makes the boost branch 13 times the base current, 14 times in all.
XMbref_p gate_pb gate_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ 2 units, diode of the boost
XMbup node_bu gate_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=26 mult=26 $ 26 units, about 4 uA each at code 7 for under 0.15 V of overdrive
XMbcopy_p gate_nb gate_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ 2 units, feeds the NMOS diode
XMbrep_p rep_bu gate_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ 2 units, replica of the up source
XMboff_p gate_pb boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the boost sources off
XMbref_n gate_nb gate_nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ 2 units, diode of the boost
XMbdn node_bd gate_nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=26 mult=26 $ 26 units, low threshold for the window's bottom at ss
XMbrep_n rep_bd gate_nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ 2 units, replica of the dn source
XMboff_n gate_nb boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the boost sources off
Cgate_nb gate_nb vss 5f $ wire estimate

* BOOST REPLICA
XMbrep_up rep_bu vss rep_b vdd sky130_fd_pr__pfet_01v8 w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96 $ 15/26 of the switch width a source unit, as in the branch
XMbrep_dn rep_bd vdd rep_b vss sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ 15/26 of the switch width a source unit, as in the branch
XCrep_b rep_b vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF dominant pole of the trim loop
XMbtr_tail btr_tail ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 6 uA, above the largest trim
XMbtr_rep btr_a rep_b btr_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, follows the window's bottom at ss
XMbtr_out btr_b b_out btr_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the other input
XMbtr_da btr_a btr_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XMbtr_db btr_b btr_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XMbtr_push gate_nb btr_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ adds the rep side current
XMbtr_pb btr_c btr_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the out side current
XMbtr_dc btr_c btr_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XMbtr_pull gate_nb btr_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ removes the out side current
Cbtr_a btr_a vss 2f $ wire estimate
Cbtr_b btr_b vss 2f $ wire estimate
Cbtr_c btr_c vss 2f $ wire estimate
Cbtr_tail btr_tail vss 1f $ wire estimate

* BOOST SWITCHES
* Driven by the same up, upb, dn and dnb as the base switches, so both paths start and stop together.
* One switch unit a source unit (26) put the zero at ff, code 0 and the window's bottom at -12 ps,
* against -9 ps with 15, which keep the load on the PFD's outputs as it was.
XMbup_out node_bu upb b_out vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=15 mult=15 $ 15 units for 26 source units, so the PFD's load stays small, about 30 mV at 110 uA
XMbup_dump node_bu up b_dump vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=15 mult=15 $ matches the output switch
XMbdn_out node_bd dn b_out vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15 $ low threshold, 15 units pass 110 uA with out at the window's top at ss
XMbdn_dump node_bd dnb b_dump vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15 $ matches the output switch
Cnode_bu node_bu vss 6f $ wire estimate
Cnode_bd node_bd vss 6f $ wire estimate
Cb_out b_out vss 4f $ wire estimate

* BOOST DUMP BUFFER
XMbdb_tail bdb_tail ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2.4 uA tail
XMbdb_fb bdb_d b_dump bdb_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold so the input reaches the window's bottom at ss
XMbdb_in bdb_o b_out bdb_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the feedback input
XMbdb_ld bdb_d bdb_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMbdb_lo bdb_o bdb_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMbdb_src b_dump bdb_o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ eight copies of the load, so bdb_o sits where bdb_d does
XMbdb_snk b_dump ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ four copies of the tail, about 10 uA
XCbdb_comp bdb_o b_dump sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF Miller capacitor
XCb_dump b_dump vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2 pF holds b_dump through the switching edges
Cbdb_d bdb_d vss 2f $ wire estimate
Cbdb_o bdb_o vss 2f $ wire estimate
Cbdb_tail bdb_tail vss 1f $ wire estimate

* OUTPUT STEERING
XMvi_n out holdb vi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump to vi
XMvi_p out cpi_hold vi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump to vi
XMsense_n out cpi_hold sense vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump to sense
XMsense_p out holdb sense vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump to sense

* BOOST STEERING
* While the boost is off, b_out is parked on dump instead of vi. The idle switches still toggle
* with up and dn, and with b_out on vi their channel charge pumped about 1 fC a cycle out of vi.
XMbvi_sn b_out bvi vi vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ boost to vi, wide for 110 uA
XMbvi_sp b_out bvib vi vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ boost to vi, wide for 110 uA
XMbse_sn b_out bse sense vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ boost to sense
XMbse_sp b_out bseb sense vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ boost to sense
XMbpark_n b_out boostb dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries only the idle switches' charge
XMbpark_p b_out boost_on dump vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ carries only the idle switches' charge

* RESET AND CAPACITOR
XMrst_sw_n vi vi_rst vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties vi to vmid
XMrst_sw_p vi rstb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties vi to vmid
XCint vi vss sky130_fd_pr__cap_mim_m3_1 w=35.1 l=35.1 m=5 mult=5 $ C_I, five units of 2.5 pF; 12.5 pF keeps the fallback phase margin above 55 deg with K_V on vp as the loop sees it

.ends cp_int
