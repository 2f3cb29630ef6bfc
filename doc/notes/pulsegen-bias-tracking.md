# Pulse width with the real bias block

The first pulse deck to feed pulsegen from the bias block (with the ring's stage-1 switch on inj and the PFD and drift loads on ref_pfd) gave 412 to 418 ps at tt. Its netlist was out of date. It held the 2 pF ibn capacitor but still the 2.55 um ramp capacitors from before the ramp was resized, and it gives 422 ps from an ideal 10 uA source too. Rebuilt from the current circuits, the same deck gave 268 ps at tt with the bias block and 271 ps with an ideal source, so the bias PMOS was not at fault.

The corners were the real problem. ibn is vmid across a poly resistor and came out at 8.2 uA at ss and 12.6 uA at ff (10.1 uA at tt). The width followed poly resistance times MIM capacitance and reached 326 to 331 ps at ss and 215 to 220 ps at ff. The ideal source used while designing had hidden this.

We changed the pulse former as follows:

- Both ramp capacitors are NMOS gates (w=1 l=0.95) instead of MIM. Gate capacitance moves by about 2% over the corners, MIM by 11.5%.
- The leading edge passes six inverters instead of two. The added delay is largest at ss, where the ramp is also slowest, and takes out most of the remaining spread.
- xidle carries the mirror current between pulses and is turned off by the first lead inverter, after xstart has turned on. Without it the ramp dropped by charge sharing with the discharged tail. Driven from edgeb, xidle let the tail dip before xstart turned on, by an amount that followed the trimmed edge, and the width moved by 17 ps over the codes at tt.
- The output gate is a nand3_2, because a nand3_1 left a runt pulse at ss.

The replica ramp now starts at tdr, and two inverters after its threshold stand in for half of the leading-edge chain and trailing gates.

## Results

Pulse deck with the bias block, each code held for two reference cycles and the second pulse measured, 10 ps time step:

| Corner | Width (ps) | Trim step (ps) | ref to ref_pfd (ps) | Replica edge minus pulse centre, code 8 (ps) | ref_pfd minus centre at code 8 plus divider path (ps) | pulsegen supply (uA) |
|---|---|---|---|---|---|---|
| tt | 264 to 268 | 21.0 to 23.3 | 1594 to 1595 | +12 | 0 | 198 |
| ss | 271 to 275 | 33.5 to 36.7 | 2157 to 2160 | +27 | +41 | 166 |
| ff | 231 to 234 | 12.4 to 15.3 | 1220 to 1222 | -3 | -23 | 233 |

## Limits

The width now relies on ibn following the poly resistor as the bias block's output does. In a pulsegen bench with 35 fF on inj, an ideal 10 uA source gives 168 ps at ss and 308 ps at ff, so benches for this block must include the bias block. In the same bench, corners that pair the device corner with nominal poly come closer to the limits (203 ps for ss devices, 280 ps for ff devices).

A 25 ps time step reads the ff width about 19 ps short (218 ps).
