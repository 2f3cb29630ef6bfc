.subckt bias vdd vss ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid
* VMID AT THE WINDOW CENTRE
Bmid mid vss V = 0.5278*v(vdd, vss)
Rmid mid vmid 1k
Cmid vmid vss 2p

* BIAS CURRENTS
Ipg vdd ibn_pg 10u
Icpi vdd ibn_cpi 10u
Icpp vdd ibn_cpp 10u
Ivtoi vdd ibn_vtoi 10u
.ends bias
