.subckt divn vdd vss clk ratio0 ratio1 fb

* RATIO DECODE
xe6 ratio0 ratio1 vss vss vdd vdd en6 sky130_fd_sc_hd__nor2_1
xe68 ratio1 ratio0 vss vss vdd vdd en68 sky130_fd_sc_hd__or2b_1

* SHIFT REGISTER
* The feedback gate resolves every one of the 32 states into the single
* counting cycle within a few clocks, so the divider needs no reset.
xnext q2 en6 q3 q4 q4 q5 vss vss vdd vdd d1 sky130_fd_sc_hd__a222oi_1
xq1 clk d1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xq2 clk q1 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xq3 clk q2 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xq4 clk q3 vss vss vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xgate q4 en68 vss vss vdd vdd d5 sky130_fd_sc_hd__and2_1
xq5 clk d5 vss vss vdd vdd q5 sky130_fd_sc_hd__dfxtp_1

* RETIMING AND OUTPUT
* Keep this flip-flop and buffer as they are, because the reference
* replica in pulsegen copies this clk-to-fb path.
xretime clk q4 vss vss vdd vdd fbq sky130_fd_sc_hd__dfxtp_1
xout fbq vss vss vdd vdd fb sky130_fd_sc_hd__buf_2

* WIRING
cclk clk vss 8f  $ wire estimate, clock spine to six flip-flops
cd1 d1 vss 1f  $ wire estimate
cq4 q4 vss 2f  $ wire estimate
cfbq fbq vss 1f  $ wire estimate
.ends
