# Divider count read across an fb edge that sits on a ring edge

The CI run of commit e70fcc2 read divider_slips = 2 at tt, with the fb periods of the sweep holding 12, 12, 12, 12, 11, 13 and 12 ring periods. The two miscounted periods add up to 24, and every fb period in the record is 14.88 to 14.97 ns long, twelve ring periods of 1.243 ns, so the dividers did not slip. The pulse bench counted clk0 edges between fb edges, and in that sweep every fb edge came within 1 to 3 ps of a clk0 edge. A pulse that moved clk0 by a few ps moved one clk0 edge across an fb edge, and the count gave one period too few and the next one too many. The sweep spaced at the ring's own period, new in the same change, put fb there; the earlier spacing did not.

The count now places its boundaries half a ring period before the ring edge that each fb edge belongs to, found by fb's mean lag over the record, as the loop bench's transistor run already did. A real slip still shows, because a divider that gains or loses a count keeps it. The pulse bench and the loop bench now share this one count (siclo/pulse.py). Read again from the saved sweeps of that CI run with the bench's own edge selection, the new count gives 0 at tt, ss and ff, with every period at 12.
