# Injected lock at tt: met once the PFD and pumps were balanced

The row lock_typical holds the largest phase error over the last 20 reference cycles of the injected loop at tt to 25 ps. In attempts 1 and 2 the loop settled within about ten cycles, but not at zero. The integral path rested where the PFD and integral pump deliver no net charge, which was with fb 43 ps late at tt, and the pulses and the proportional path held the loop 15 to 20 ps short of that point. The margin to 25 ps was then a few ps, and it moved with the calibrated code.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first-cut blocks, replica lengthened, calibrated code 5, trim delays read at a 25 ps step | lock_error_ps 23.7, final error 22.9 ps, residual drift 0.01 ps a cycle, spur −60.5 dBc, 5.77 mW | `benches/loop.py` at tt, 64 cycles, commit 5aa0c02 |
| 2 | the same circuits, trim delays read at a 50 ps step, which moved the calibrated code to 6 | lock_error_ps 27.9, final error 26.8 ps, residual drift −0.17 ps a cycle, spur −41.2 dBc, 5.78 mW | `signoff run signoff/siclo.toml` (make test), 48 cycles, commit ad1f4d9 |
| 3 | PFD driving each pump switch pair make-before-break with identical halves, small regular PMOS up switches (pump's zero 1.8 ps at tt in the pump bench); edge times at a 10 ps step in the whole core and tight tolerances in the trim and sensor decks; calibrated code 4 | lock_error_ps 6.09, final error −3.28 ps, residual drift 0.238 ps a cycle, settled from cycle 7, spur −45.74 dBc, 5.779 mW, beta 0.282 | `signoff sim signoff/siclo.toml loop --corner tt`, 32 cycles, commits 750b2ea and ad28c98 (the same figures) |

Attempt 1 met the row and attempt 2 did not, with no circuit changed between them, so the row is not met in a way that holds. The fix is in the PFD: its up and dn paths must be balanced so that the pump's zero moves to within a few ps of equal edges (a bench of the pump alone, driven by ideal pulses, puts its zero 33 ps the other way at tt). The pulse bench should read the trim delays at a 10 ps step.

Attempt 3 meets the row. The error peaks at −6.1 ps at cycle 11 and then relaxes toward zero, −1.6 ps at cycle 32, so the bench's note that the run is unsettled (drift above 0.1 ps a cycle) marks a tail that is still shrinking, and the largest error of the last 20 cycles is the one at their start. The tt loop deck of commit 750b2ea, run by hand with ngspice at a 5 ps step, read 10.6 ps (design review L6): both steps meet 25 ps, but the edge times at 10 ps are not yet accurate to 1 ps.

The 5 ps hand run kept the presets of the 10 ps bench, and the whole core's frequency error changes with the step, so it started about 2 mV off its equilibrium. Rerun whole at half the step, the bench moved lock_error_ps by 0.28 ps (design note on loop figures at half the time step). With the later circuits (cp_int's pump zero at −2.6 ps, the replica driven from the ring's virtual supply) the tt loop calibrated to code 6 and read lock_error_ps 13.02, final error −9.56 ps, residual drift 0.274 ps a cycle, spur −60.98 dBc, 5.986 mW (`signoff sim signoff/siclo.toml loop --corner tt --out build/E/run-tt-2`, working tree on top of 0fe5a1a).

## The two-run form

The 32-cycle whole-core figures above count the undershoot while the 150 ps start error is removed, not a settled error, so the row is now judged on the settling run: the ring, outbufs and dividers behavioural and fitted at the corner, every other block on transistors (design note on the fitted settling deck).

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 4 | settling run from the tt presets (band 3, calibrated code 6, vi preset 1.1014 V), fit met in its third round (beta 0.263, settled error 41.7 ps against 0.270 and 40.7 ps in the whole core), 40 cycles at the whole core's 10 ps step | lock_error_ps 26.51, residual drift 0.371 ps a cycle, settle cycle 22, final error 24.1 ps and still rising, so the run is unsettled and the row missed | `siclo/settling.py` called from a script outside the repository on the presets of `signoff sim signoff/siclo.toml loop --corner tt`, commit b67130f |
| 5 | the fitted divn drives fb through the transistor divider's kit buffer; the same presets, 60 cycles, fit met in its fifth round (beta 0.285, settled error 39.3 ps) | lock_error_ps 4.93, residual drift 0.067 ps a cycle, settle cycle 22, final error −3.9 ps, settled, so the row is met | the same script on the working tree of commit 163975c |

In attempt 4 vi fell steadily, 0.83 mV below its preset by cycle 40, while fb was 7 to 26 ps late. The integral path therefore rests in this deck with fb more than 26 ps late, while the sensor deck puts the pump's zero at −2.6 ps. The fitted blocks moved it: the fitted divn drove fb from a behavioural source, and the PFD responds to that sharper edge 34 ps earlier than to the kit buffer's (design note on the fitted divider's fb drive). Attempt 5 drives fb through the same buffer as the transistor divider and settles near the pump's zero. The loop bench runs the settling run for 60 cycles, but at this machine's speed the bench does not finish within its limit, so CI gives no figure yet.

The loop bench itself then read the same at tt: lock_error_ps 4.92, residual drift 0.067 ps a cycle, settle cycle 22, final error −3.90 ps (`signoff sim signoff/siclo.toml loop --corner tt`, commit a577827 with the fitted divider of commit 163975c, in a scratch copy of the configuration whose loop time-out was raised so that the bench could finish).

## Settling run started 10 mV off its vi preset (design review DR7)

The same script as attempt 5 started the settling run with vi 10 mV above its preset, from the fitted parameters of attempt 5 (the fit met them in its first round). The ring then runs about 4.3 MHz fast, and the pulses hold fb early while the integral path brings vi back. The error reached −234 ps at cycle 8 and returned through −67.8 ps at cycle 21 and −24.7 ps at cycle 40 to −10.7 ps at cycle 60, still moving by 0.67 ps a cycle. The run is unsettled after 60 cycles (lock_error_ps 24.74 over the last 20, residual drift 0.669). A 10 mV error in the vi preset therefore costs more than 60 cycles at tt, at the rate of the slow mode, which the model bench puts at 18.3 cycles.

