# Logic bench: count offset rounded down

The bench moves a ring off frequency by adding a fraction of an edge to each cycle's count and passing on the whole edges. The whole part was taken with floor, which for a slow ring removes the first edge at once and then one every 1 / fraction edges. At 1 % slow the sum thus reached two counts one count early, and a slow-side threshold off by one still lost lock at cycle 912, as the correct one does, so ring_1pct_slow could not see it.

The whole part is now taken toward zero, and an edge owed in a cycle with no edge is carried on. With the same threshold mutation the case now holds lock until cycle 1008 against its limit of 956 (`python3 benches/logic.py --only ring_1pct_slow` in a copy of commit bb3ea82 with the mutation, and with floor put back for the first figure).
