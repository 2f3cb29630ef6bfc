# ring bench: compose read the extremes' temperatures as a difference

The first version of the margin runs set the temperatures with `compose temperatures values -40 105 -40 105`. ngspice read "105 -40" as one expression, so the vector held -40, 65 and 105, and the third and fourth extremes ran at 65 and 105 C. The only trace was a warning that an index was out of range, which the sign-off tool counts as an error.

The temperatures are now assigned element by element. The log of every extreme shows "Doing analysis at TEMP = -40" or "105".

We also cut the number of operating points. Each held-code run used to start with an op of its own to read vmid. vmid is now read once in the band sweep of each extreme, and the held-code runs reuse it.
