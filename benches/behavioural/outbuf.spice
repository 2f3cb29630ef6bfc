.subckt outbuf vdd vss inp inn out
Bcmp raw vss V = 0.5*v(vdd, vss)*(1 + tanh((v(inp) - v(inn))/0.03))
Redge raw out 1k
Cedge out vss 20f
.ends outbuf
