# The first reference edge of a transistor run reaches the PFD late

The transistor runs place the reference against the first fb edge of a held-off search, so that fb meets ref_pfd at a chosen error at the first comparison. In the fallback bench that error is the pump's zero, −2.6 ps at tt and −2.3 ps at ss. The runs read −45.9 ps and −56.8 ps at the first comparison instead, and +4.8 ps and +6.4 ps at the second, so the loop spends its first unmoved cycle removing a disturbance of about 45 ps.

The placement is right and the replica is not. The reference is held off during the search, and the replica's first edge after that comes 45 ps late at tt and 70 ps late at ss against its settled delay. The pulse bench found the same lengths in its free runs (design note on the pulse bench's CPU), where the first replica delay is read and not used. The delay follows the reference edges that came before it, not only the replica's follower of vr.

The two unmoved cycles therefore do not show the loop at rest, and the model starts at the step from a state that still carries this kick. The model follows it, because it starts from the run's own error, vi and vp at the step, but the slow mode is excited more than a clean step would excite it. A fix needs the replica to have seen reference edges before the first comparison without the pumps acting on them, for example a search with the reference running and the pumps held off. That is not built yet.

Runs: `signoff sim signoff/siclo.toml fallback --corner tt` and `--corner ss`, commit a577827, in a scratch copy of the configuration whose fallback time-out was raised so that the bench could finish.
