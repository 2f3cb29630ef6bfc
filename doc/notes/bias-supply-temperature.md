# bias: V-to-I current followed the supply and fell against the ring's drift

The first bias set every output by vmid = 0.6 vdd across a poly resistor. The V-to-I's current therefore moved by about ±5% with the supply, and with the poly's positive temperature coefficient it fell by about 7% from -40 to 105 C. The ring itself also slows as it warms. With 10 uA fed to vtoi from an ideal source, band 3 at vi = vmid ran at 841, 784 and 718 MHz at -40, 27 and 105 C (tt), and its frequency went as about I^0.53. Holding it needs 8.8, 10 and 11.9 uA at those temperatures.

The V-to-I now has a core of its own:

- Two vertical PNP branches (one unit and eight units) carry Vt ln 8 / R1 each, with R1 of high-resistance poly.
- A resistor R2 across each branch node adds Veb / R2, which is about an eighth of the current at 27 C. This CTAT share sets the slope. More PTAT current lowers the cold end and raises the hot end together, because the needed curve is convex and the mix is nearly straight.
- An amplifier holds both branch nodes at the same voltage. Its load devices run at the core's current density, so it rests at the core gate voltage without a systematic offset.
- The two core sources see the same drain voltage, so their output conductance cancels. The output copy is a 2 um long lvt device.
- A start-up pulls the core gate down until emitter1 carries current.

The poly reference stays for ibn_pg, ibn_cpi and ibn_cpp, because the pump currents must follow R_P and the pulse width follows the poly.

## Results

ibn_vtoi into an NMOS diode, bias deck under a private configuration (working tree on top of 5b515b3):

| Devices | -40 C | 27 C | 105 C | 1.71 to 1.89 V |
|---|---|---|---|---|
| tt | 8.57 uA | 10.10 uA | 11.55 uA | +0.02 to +0.04% |
| ss (res high) | 7.81 uA | 9.05 uA | 10.21 uA | +0.01 to +0.04% |
| ff (res low) | 9.88 uA | 11.51 uA | 13.04 uA | +0.01 to +0.04% |

Band 3 with bias, vtoi and ring at vi = vmid, 1.71 V, in the same configuration, before the vtoi changes in the notes on tail supply and on gm and overlap:

| Devices | -40 C | 27 C | 105 C |
|---|---|---|---|
| tt | 754.6 MHz | 774.7 MHz | 762.2 MHz |
| ss (res high) | 671.6 MHz | 707.3 MHz | 707.2 MHz |
| ff (res low) | 842.0 MHz | 849.7 MHz | 820.2 MHz |

At vmid the drift is held within ±1.3% at tt and ±1.8% at ff, and reaches ±2.6% at ss, where the cold end is 5% slow. At the window's ends it is larger (626 to 682 MHz at vmid - 0.25 V at tt), because vtoi's gm is set by a poly resistor and does not follow the current. The ring bench's window margin is the figure that counts.
