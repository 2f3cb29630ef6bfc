.subckt cp_prop vdd vss up upb dn dnb icp_p0 icp_p1 icp_p2 cp_en prop_cut vmid ibn vp
Bcode amps vss V = 2e-6*(7 + (v(icp_p0) > 0.9 ? 1 : 0) + (v(icp_p1) > 0.9 ? 2 : 0) + (v(icp_p2) > 0.9 ? 4 : 0))*(v(cp_en) > 0.9 ? 1 : 0)*(v(prop_cut) > 0.9 ? 0.25 : 1)
Bnet net vss V = 0.5*(1 + tanh((v(up) - 0.9)/0.05)) - 0.5*(1 + tanh((v(dn) - 0.9)/0.05))
Bvp vss vp I = v(amps)*v(net)
Ebuf bottom vss vmid vss 1
Rprop vp bottom 16k
Cprop vp bottom 0.6p
Rbias ibn vss 50k
.ends cp_prop
