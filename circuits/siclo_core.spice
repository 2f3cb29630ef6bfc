.subckt siclo_core vdd vss ref band0 band1 band2 trim0 trim1 trim2 trim3
+ icp_i0 icp_i1 icp_i2 icp_p0 icp_p1 icp_p2 ratio0 ratio1
+ inj_en cp_en cpi_hold vi_rst drift_rst prop_cut copy_track clk0 clk90 fb drift

* BIAS AND REFERENCE PATHS
xbias vdd vss ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
xpulsegen vdd vss ref trim0 trim1 trim2 trim3 inj_en ibn_pg vr inj ref_pfd pulsegen

* PHASE DETECTOR, PUMPS AND DRIFT SENSOR
xpfd vdd vss ref_pfd fb up upb dn dnb pfd
xcp_int vdd vss up upb dn dnb icp_i0 icp_i1 icp_i2 cp_en inj_en cpi_hold vi_rst vmid ibn_cpi vi sense cp_int
xcp_prop vdd vss up upb dn dnb icp_p0 icp_p1 icp_p2 cp_en prop_cut vmid ibn_cpp vp cp_prop
xdrift vdd vss sense vmid drift_rst drift_clk drift drift

* The comparator decides on the reference's falling edge, half a cycle away from the pump pulses
xdrift_clk ref vss vss vdd vdd drift_clk sky130_fd_sc_hd__inv_2

* OSCILLATOR
xvtoi vdd vss vi vp vmid ibn_vtoi vi_rst copy_track vbp vtoi
xring vdd vss vbp band0 band1 band2 inj p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xbuf0 vdd vss p0 n0 clk0 outbuf
xbuf1 vdd vss p1 n1 clk1 outbuf
xbuf2 vdd vss p2 n2 clk90 outbuf
xbuf3 vdd vss p3 n3 spare outbuf

* FEEDBACK DIVIDER
xdiv2 vdd vss clk1 half div2
xdivn vdd vss half ratio0 ratio1 fb divn

* WIRES BETWEEN BLOCKS
cw_inj inj vss 20f       $ wire estimate, pulsegen to ring
cw_ref_pfd ref_pfd vss 20f $ wire estimate, replica to PFD and comparator
cw_fb fb vss 20f         $ wire estimate, divider to PFD
cw_up up vss 10f         $ wire estimate, PFD to both pumps
cw_upb upb vss 10f       $ wire estimate
cw_dn dn vss 10f         $ wire estimate
cw_dnb dnb vss 10f       $ wire estimate
cw_vi vi vss 10f         $ wire estimate, pump to V-to-I
cw_vp vp vss 10f         $ wire estimate
cw_vbp vbp vss 20f       $ wire estimate, V-to-I to band mirror
cw_vmid vmid vss 30f     $ wire estimate, vmid runs to four blocks
cw_clk1 clk1 vss 10f     $ wire estimate, buffer to divider
cw_half half vss 10f     $ wire estimate
cw_sense sense vss 5f    $ wire estimate
cw_drift_clk drift_clk vss 10f $ wire estimate
.ends siclo_core
