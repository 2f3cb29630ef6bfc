# Model: boost of the integral pump in injected mode

The injected loop's slow mode is the eigenvalue nearest 1 of the loop's map from one reference cycle to the next (phase error, vi and the charge left on C_P, with the pulse removing β of the error). cp_int measures a boost of 3.88 at every corner, which gives a slow mode of 22 cycles at tt, 32 at ss and 15 at ff with β = 0.25, against the 10 cycles that the plan allows.

The smallest boost that brings the slow mode within 10 cycles at both window ends and every ratio is 7.5 at tt, 10.4 at ss and 5.5 at ff, so a boost of about 11 is needed. The loop stays stable up to a boost of about 370 at β = 0.35, so there is ample room above it. The boost DAC of cp_int has not been changed.

Runs: `signoff sim signoff/siclo.toml model --corner CORNER` for tt, ss and ff on the working tree on top of 0fe5a1a (figures slow_mode_cycles, boost_needed and boost_stable_max).
