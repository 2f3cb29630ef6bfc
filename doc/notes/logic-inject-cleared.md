# Clearing ctrl.inject outside injected mode

The sequencer read ctrl.inject only at the end of fallback lock and in injected mode. Cleared during fallback settle, calibration or the injected-lock count, it was ignored until the loop reached injected mode, so injection ran on through calibration and the lock count. With that RTL the bench's cleared-inject cases saw injection on for 113, 99 and 39 cycles after writes during fallback settle, calibration and the injected-lock count (doc note on the bench's mutations).

A cleared ctrl.inject now sends every one of these states to the held fallback state, and status.injected falls with it. inj_en is low two cycles after the write (one for the register, one for the sequencer), and the loop stays in fallback lock until ctrl.inject is set again or ctrl.recal is written. A loss of lock still takes precedence and relocks in fallback, which then holds because ctrl.inject is clear.

The bench clears ctrl.inject in fallback settle, in a calibration wait, in a calibration sense, in the injected-lock count and in injected mode. Each write must land in its state for both the cycle of the write and the next, in which the sequencer acts on it. The wait case (inject_cleared_calibration_wait) fails when CAL_WAIT is left out of the states that a cleared ctrl.inject leaves, with injection on for five more cycles until the sense state drops it.
