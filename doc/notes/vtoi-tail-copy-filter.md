# vtoi: the vp tail copy behind a filter of its own

The vp pair's tail copy was as noisy as the ring (design note on the tail copy's noise), mostly from its diode and from xpcopy, which mirrors the vbp diode at the diode's own density. The copy's tail xnptail now takes its gate through about 4 MOhm of high-resistance poly and a 5 pF MIM capacitor, a corner of 5 to 9 kHz over the corners. copy_track shorts the resistor through a small switch from reset and after every band step until fallback settle ends, so the copy follows vi wherever it settles after band search (design review F5). The logic drives copy_track as its seventh mode bit, and the logic bench checks that it is set again after a band step out of lock.

## Result

We ran the V-to-I's control-noise deck of the jitter bench with every device's contribution (`noise v(vbp) vin dec 10 1e3 1e8 1`), on the decks that `signoff sim benches/phase_noise.toml jitter --corner CORNER -D jitter_mode=inject` wrote at tt, ss and ff on commit acac4b1. Copy noise is referred to vi, in nV/√Hz.

| Corner | xnptaildiode at 1 MHz | xpcopy at 1 MHz | xnptail at 1 MHz | xrcopy at 100 kHz | Copy at 100 kHz | Copy at 1 MHz | Whole V-to-I and bias at 1 MHz |
|---|---|---|---|---|---|---|---|
| tt | 0.05 | 0.03 | 8.05 | 9.83 | 14.9 | 8.11 | 63.8 |
| ss | 0.05 | 0.03 | 9.63 | 9.00 | 15.3 | 9.67 | 75.6 |
| ff | 0.06 | 0.04 | 6.70 | 10.77 | 14.9 | 6.79 | 52.4 |

The filter removes the diode's and xpcopy's noise, which at tt gave 16.0 and 10.8 nV/√Hz at 100 kHz and 11.5 (with xnptail) and 5.0 at 1 MHz before. What is left is xnptail's own drain noise, which no filter on its gate can reach, and the filter resistor's noise below about 300 kHz. At tt the copy reads 8.11 nV/√Hz at 1 MHz against 12.6 unfiltered. Scaling the earlier comparison with the ring by the square of that ratio puts the copy at about 0.25 to 0.65 of the ring's own noise over the ratios and window ends, still well above the tenth that the plan asks for. This is a scaling of the earlier run, not a new comparison.

The jitter estimate moved little, because the copy was a small part of the bias and V-to-I share. At N = 12 and the low window end (the worst point), the bias and V-to-I share reads 5.15, 5.17 and 3.98 ps at tt, ss and ff, against 5.21, 5.51 and 3.96 ps in the CI run of e901944, and the injected totals read 5.61, 5.70 and 4.33 ps against 9 ps.

## Still open

A copy under a tenth of the ring's noise would need xnptail's own noise cut by about 2.6 times, by degenerating it or by running it at a lower current density with a larger device. Neither was tried, so the pending item vtoi-copy-noise stays.
