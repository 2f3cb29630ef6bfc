.subckt vtoi vdd vss vi vp vmid ibn vi_rst copy_track vbp
* Output is I_v / I_0, read by the behavioural ring only
Bout vbp vss V = 1 + 0.5*(v(vi) - v(vmid)) + 0.5*(v(vp) - v(vmid))
Rbias ibn vss 50k
.ends vtoi
