# Loop bench: the fitted ring's free run found no operating point at ff

With the V-to-I's repair, the boost branch and cp_prop's cut in the tree (commit 3b2909e), the loop bench stopped at ff in the fitted deck's free run. ngspice's operating point, taken under the initial condition that starts the fitted ring, ran away in gmin and source stepping ("out of range" errors, a singular matrix at the fitted ring's node fc), and the deck's run was refused.

The fitted ring's state is a point on a circle whose angle is a sixteenth of the stage phase. The same stage phase is therefore reached from sixteen states, and the states a quarter turn apart are equivalent starts. Run by hand on the failing deck, the three other quarter-turn states each converged with no error, and the first start failed again.

The free run now tries up to four of these equivalent starts, as the settling run already retries its starts, and fails with a CalibrationError if none converges. Any other ngspice failure is raised at once.

The failing operating point is costly. In the CI run of commit e901944 the first start ran away for about 11 minutes at ff before the retry converged, and the loop bench at ff then reached its 40-minute time-out in the transistor run. The free run therefore starts from the state half a turn on, which converged at once at tt, ss and ff when their fitfree decks were run by hand, and keeps the others as retries. At tt the fb edges of the two starts' free runs lie 10 ns apart, half a reference period, with the same period within 0.5 ps, and the free run reads only fb's drift and the delay from the stage-1 crossing to fb.

Runs: `signoff sim signoff/siclo.toml loop --corner ff`, commit 3b2909e, for the failure. The retries were checked by running its fitfree deck with ngspice in batch mode from each of the four states.
