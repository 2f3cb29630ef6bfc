# Logic bench: results written once

The cocotb side wrote each case's trace into the shared results file by reading the whole file, adding the trace and writing it back. With 106 runs the file grows to about 37 MB, so the bench spent more time on JSON than on simulation, and the cost grew with the square of the number of runs. After the 36 sampling-edge cold starts were added, `signoff sim signoff/siclo.toml logic --corner tt` at commit d250d02 took 2.84 CPU minutes on a machine with a load of about 13 on 8 cores, against a 5-minute time-out.

The traces are now kept in memory and written once after the last case. The same bench at the same load took 0.95 CPU minutes (`python3 benches/logic.py`, working tree on top of d250d02).
