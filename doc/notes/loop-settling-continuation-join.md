# The settling run's continuation jumps at each join

An unsettled settling run is continued 15 cycles at a time, each continuation a new ngspice session started from the last vi and vp and placed at the last phase error. In the DR3 record at ss (trim one code late, doc/attempts, lock at ss) the first comparison of every continuation jumped by 14 to 15 ps: from −4.2 to 10.4 ps at cycle 60, from −2.6 to 11.6 ps at cycle 74 and from −2.0 to 12.1 ps at cycle 88. Each step then decayed over about eight cycles. The figures judged after a join therefore describe the joins, not the loop.

The cause is the restart. The .ic sets vi and vp only, so the pumps' internal nodes (the boost and dump buffer, the cascodes) start from their operating point, the replica starts from its first edge, and the fitted ring from unit amplitude.

The fix is to run the count of cycles that the run needs in one session. The settling run's length is now fixed before it starts, from the model on the bench's own parameters (design note on the settling run's length and beta), and the run is never continued. A run still moving at its last cycle says so in residual_drift_ps and its notes.
