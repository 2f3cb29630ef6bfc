# Loop bench: the fitted ring's free run found no operating point at ff

With the V-to-I's repair, the boost branch and cp_prop's cut in the tree (commit 3b2909e), the loop bench stopped at ff in the fitted deck's free run. ngspice's operating point, taken under the initial condition that starts the fitted ring, ran away in gmin and source stepping ("out of range" errors, a singular matrix at the fitted ring's node fc), and the deck's run was refused.

The fitted ring's state is a point on a circle whose angle is a sixteenth of the stage phase. The same stage phase is therefore reached from sixteen states, and the states a quarter turn apart are equivalent starts. Run by hand on the failing deck, the three other quarter-turn states each converged with no error, and the first start failed again.

The free run now tries up to four of these equivalent starts, as the settling run already retries its starts, and fails with a CalibrationError if none converges. Any other ngspice failure is raised at once.

Runs: `signoff sim signoff/siclo.toml loop --corner ff`, commit 3b2909e, for the failure. The retries were checked by running its fitfree deck with ngspice in batch mode from each of the four states.
