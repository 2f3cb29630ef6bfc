* two leaf cells as the sign-off tool writes them
.subckt ring vdd vss vbp out
x1 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3
.ends ring

.subckt div2 vdd vss clk out
x1 out clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends div2
