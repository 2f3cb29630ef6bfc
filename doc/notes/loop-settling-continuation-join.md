# The settling run's continuation jumps at each join

An unsettled settling run is continued 15 cycles at a time, each continuation a new ngspice session started from the last vi and vp and placed at the last phase error. In the DR3 record at ss (trim one code late, doc/attempts, lock at ss) the first comparison of every continuation jumped by 14 to 15 ps: from −4.2 to 10.4 ps at cycle 60, from −2.6 to 11.6 ps at cycle 74 and from −2.0 to 12.1 ps at cycle 88. Each step then decayed over about eight cycles. The figures judged after a join therefore describe the joins, not the loop.

The cause is the restart. The .ic sets vi and vp only, so the pumps' internal nodes (the boost and dump buffer, the cascodes) start from their operating point, the replica starts from its first edge, and the fitted ring from unit amplitude.

The fix is to extend the run instead of restarting it. ngspice can stop a transient at a given time and resume it in batch mode (`stop when time > T`, then `resume`), which was checked on the fitted deck, but the settled judgement would then have to run between the stop and the resume in the control script. That is not built, so the bench still restarts, and at ss its continued figures are not yet a measure of settling.
