# copy_track_until_settle in a run of some cases

The CI run of commit bc1a2c1 (`.ci/run` on a clean clone) ended SIGNOFF FAIL in its faults: the fault calibration_reversed runs `python3 benches/logic.py --only aligning_code_5,aligning_code_11 --check`, and that command failed on the unpatched copy with "case copy_track_until_settle: FAIL, no trace stepped its band after a loss of lock".

## Cause

Commit 4e43f93 made copy_track_until_settle also ask that the traces of the run, taken together, pass through fallback lock, calibration, injected lock and a band step out of lock. Every case that runs is judged by it. The whole case set holds a band step out of lock, but a run of two aligning-code cases does not, so the case failed whenever `--only` or `--fb-edge` picked cases without one. The logic bench's own run in CI holds the whole set and passed.

## Fix

The logic bench judges the traces together only on the whole case set. A run of some cases (`--only`, `--fb-edge`) judges each trace's rule alone and prints a note that the rest was not judged. `python3 benches/logic.py --only aligning_code_5,aligning_code_11 --check` passes on the product again, and in `signoff run signoff/siclo.toml --only faults` on the working tree on top of fc765a4 the patched copy failed with "failing cases: aligning_code_5, aligning_code_11", as the fault says. That run was stopped after this fault, while it ran the clean benches for the other two faults, which passed in the CI run of bc1a2c1.
