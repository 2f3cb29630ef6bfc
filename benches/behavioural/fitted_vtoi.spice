.subckt vtoi vdd vss vi vp vmid ibn vi_rst copy_track vbp
.param f_zero=0.8 kv_vi=0.4 kv_vp=0.4 vi_free=0.95
* vbp carries the ring's frequency in GHz, linear in vi and vp about the free run's operating point.
* vp is read against vmid, and the zero frequency is corrected in the settling deck's own free run,
* which takes up cp_prop's rest offset.
Bfreq vbp vss V = f_zero + kv_vi*(v(vi, vss) - vi_free) + kv_vp*(v(vp, vss) - v(vmid, vss))
Cvi vi vss 70f $ input pair's gate, partly bootstrapped by its source
Cvp vp vss 70f $ as Cvi
xdiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 $ takes bias's 10 uA as the tail diode does
.ends vtoi
