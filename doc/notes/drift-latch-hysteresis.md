# drift: SR latch loading gave the comparator 3 mV of hysteresis

In the comparator deck at tt (a ramp of sense against the held reference, 0.5 mV a cycle), the first version never changed its decision within +-3 mV. The StrongARM outputs drove the NAND gates of the SR latch directly. The input capacitance of a NAND input depends on the state of its other input, so the latch output that had lost the previous decision carried a different load from the one that had won, and the next decision was pulled toward the previous one.

Each StrongARM output now drives one inverter, and a NOR latch follows. Its inputs see the same load whatever the stored state, and a dummy inverter on the inner latch node balances the output inverter. The deck now shows a flip within +-0.5 mV at tt, ss and ff, with the hysteresis below the 0.5 mV step.
