# Drift sensor's zero read on a coarse grid

The loop bench read sensor_offset_ps as exactly 15.0 at tt, ss and ff. Its search first tried fb lateness of -6, -2, +2 and +6 ps from the pump's zero, and when none of those flipped the comparator it tried +10, +20, +40 and +80 ps and took the middle of the first bracket. At every corner the flip lay between +10 and +20 ps, so the bench printed 15.0 whatever the circuit did, with a bracket 10 ps wide. Each attempt ran four sense runs of 24 ns plus 16 cycles plus 8 ns, and the pump runs ran the same length.

We changed the search and the run lengths:

- The first two skews are +10 and +14 ps from the pump's zero, around where sense ended at vmid at tt, ss and ff. One more run splits the bracket, so the flip is read to within 1 ps in three sense runs.
- When the first two do not flip, the search falls back to +6, +22 and +62 ps beyond them on the side that has not flipped, and then splits that bracket. A search gives up after eight runs.
- A sense run ends 2 ns after the comparator's 16th decision, which falls on the reference's falling edge, and a pump run ends after two cycles.
- The bench prints every reading and the sense node's swing against vmid and the control window.

In the loop bench at tt and ff (`signoff sim signoff/siclo.toml loop --corner CORNER --out FOLDER`, commit 0c7664b) the readings were 0 at +6 and +10 ps and 1 at +12, +14 and +18 ps at both corners, so sensor_offset_ps reads 11.0 within 1.0 ps. The sense node moved from 15.1 mV below to 27.3 mV above vmid at tt and from 14.6 mV below to 33.7 mV above at ff, with at least 216 mV to either end of the control window. The pump decks took 3.19 and 3.25 CPU minutes at tt and ff. Both runs shared the machine with four other simulations, so their CPU figures may read high.

The search first read four skews, +6, +10, +14 and +18 ps, in five sense runs. In the .ci/run of commit 4e4106b the loop bench's search read 0 at +10 ps and 1 at +14 ps at tt, ss and ff, with the flip at +11 or +13 ps. The skews at +6 and +18 ps only confirmed what the readings at +10 and +14 ps already said, and the two runs cost the loop bench about 1.2 CPU minutes a corner on that machine, so we dropped them. The flip is read to the same 1 ps.
