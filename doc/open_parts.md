# Parts not built yet

These parts stand on `signoff/pending`. This note holds the rules that each must follow when it is built, including the cases of the second review of the plan (R1 to R4 in the design review table) that fall on them.

## Logic (siclo_ctrl)

The sequencer runs on the reference clock and follows the plan's steps, with one change from R2.

| Step | Analog state | Exit | Cycles |
|---|---|---|---|
| Settle | band search | fixed | 16 |
| Band search | vi held at vmid | three binary trials, then a fourth on the other band of the bracket, each 4 settling and 32 counting cycles; the band whose count is nearer 32 is kept | 144 |
| Fallback lock | fallback | count exact in two successive 32-cycle windows | at most 200 |
| Fallback settle | fallback | fixed | 128 |
| Timing calibration | calibration, trim from 8 | up to nine steps of 8 waiting and 16 sensing cycles | at most 216 |
| Injected lock | injected | count exact over 64 cycles | 64 |

The sequence takes at most 768 cycles (15.4 us). Fallback settle is 128 cycles, not 48, because at ss a vi frozen after 48 cycles can still carry 34 ps a cycle of drift, which calibration would trim in (R2).

- Lock detection accumulates the count error across 32-cycle windows from the moment lock is declared, and does not judge each window alone. A total error of two counts is a loss of lock, and a second loss of lock in the same direction steps the band that way. A ring 1 % off then loses lock after about six windows instead of never (R1).
- drift = 1 lowers the trim code and drift = 0 raises it. Calibration stops at the first code where drift changes and fails at code 0 or 15.
- drift is read from the comparator, which decides on the reference's falling edge, so the logic samples it on the next rising edge. drift_rst is released after cpi_hold is set.
- Every pump register resets to 0x33. The benches and the model read the pump codes from `siclo/registers.py`, which holds the same reset table, so that no corner runs with codes the chip can't choose (R4).

## Model

- Loop gains come from this corner's block benches, with K_V taken at both ends of the window, because the ring's tuning gain is not flat across it (see the ring notes).
- The model's RTL run checks the calibrated code against the aligning delay at every corner, starting from the worst band-search error (R2).
- The pump codes are those of the register reset table at every corner and ratio (R4).

## Ring over temperature and supply

A band selected at one temperature and supply extreme must keep the target inside the control window at the other, with the bias current compensated for the ring's drift as needed (R3). The ring bench will print the frequency of the band chosen at −40 °C and 1.89 V when run at 105 °C and 1.71 V, and the reverse, against the window's ends.
