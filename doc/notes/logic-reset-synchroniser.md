# Reset release and the analog controls

rst_n went straight to the asynchronous reset of every flip-flop, so its release could fall inside the recovery window of the reference edge and leave part of the logic in reset for one cycle more than the rest. Band, trim, icp_i and icp_p also left the logic through multiplexers (ctrl.manual choosing between the manual and sequencer codes, and pump_i[band]), which can glitch when their select and data change on the same edge. A glitch on band or trim moves the ring or the pulse for a moment.

We now release the logic through two flops on the reference clock. rst_n still clears them at once, so assertion needs no clock. The sequencer registers band, trim and both pump codes on the edge that changes its state, next to the mode bits, and every analog control comes straight from a flip-flop. This changes two timings:

- In manual mode the band and trim follow ctrl.manual one cycle after the write, on the same edge as the mode bits, instead of at the write.
- A write to a pump register reaches icp_i and icp_p one cycle after the register.

The first register write that lands is in the third cycle after rst_n rises. The bench's cold starts at N = 12 and 14 wrote ctrl.ratio in the first cycle, which the logic still in reset ignored, so they ran at N = 16 and locked on band 3. The write now goes in that third cycle.

The bench's reset_release case checks the outputs while rst_n is low, writes ctrl.ratio at every edge after the release and expects it to land at the third edge, and then expects every output back at its reset value 1 ns after rst_n falls in mid-cycle. A pytest synthesises the RTL with Yosys and checks that a flip-flop drives every bit of band, trim, icp_i, icp_p, ratio, inj_en, cp_en, cpi_hold, vi_rst and drift_rst. On the RTL of commit 689dbe0 it finds band driven by a multiplexer.

The path from the first Gray synchroniser flop (falling edge) to the second (rising edge) is still a half-cycle path of 10 ns. The flow's timing constraints must say so.
