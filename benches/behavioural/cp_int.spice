.subckt cp_int vdd vss up upb dn dnb icp_i0 icp_i1 icp_i2 cp_en inj_en cpi_hold vi_rst vmid ibn vi sense
* PUMP CURRENT, 0.62 UA A STEP ABOVE 7 STEPS
Bcode amps vss V = 0.62e-6*(7 + (v(icp_i0) > 0.9 ? 1 : 0) + (v(icp_i1) > 0.9 ? 2 : 0) + (v(icp_i2) > 0.9 ? 4 : 0))*(v(inj_en) > 0.9 ? 14 : 1)*(v(cp_en) > 0.9 ? 1 : 0)
Bnet net vss V = 0.5*(1 + tanh((v(up) - 0.9)/0.05)) - 0.5*(1 + tanh((v(dn) - 0.9)/0.05))

* STEERING AND RESET
Bvi vss vi I = (v(cpi_hold) > 0.9 ? 0 : 1)*v(amps)*v(net) - (v(vi_rst) > 0.9 ? 1 : 0)*(v(vi) - v(vmid))/1k
Bsense vss sense I = (v(cpi_hold) > 0.9 ? 1 : 0)*v(amps)*v(net)
Cint vi vss 10p
Rbias ibn vss 50k
.ends cp_int
