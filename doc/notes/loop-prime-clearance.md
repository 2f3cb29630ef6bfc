# First placed reference met an unsettled replica

The fallback bench's transistor run at tt started 35.3 ps off its settled replica delay (first_replica_excess_ps), against 1.1 and 3.0 ps at ss and ff, and its first comparison sat 75.6 ps from its target at ff in the loop bench. The first-cycle correction of transistors and model then changed sign from corner to corner, so the comparison could not tell a gain error from a bad start.

The cause was the start of the run. The first placed reference edge came about 9.5 ns in, 2 ns after the prime pulse. At the operating point the ring stands still, and the replica's copy of the ring supply (vrr) starts 85 to 290 mV above its running value. vrr follows on its own 3 pF and needs some 30 ns, so the replica delay of the first placed edge was still moving.

We changed three things:

- PRIME_CLEARANCE goes from 2 to 15 ns, so the first placed edge comes about 19.5 ns in.
- The transistor runs start divn with every flip-flop holding a one (divider_start), so its first fb edge comes a whole count after the start.
- vrr starts by .ic at the free run's own value, read just before the reference edges of the free run's later cycles (replica_supply_v).

The fallback bench then read (`signoff sim signoff/siclo.toml fallback --corner CORNER --out FOLDER`, commit acac4b1):

| Figure | tt | ss | ff |
|---|---|---|---|
| transistor_start_error_ps | -0.33 | -1.61 | 0.57 |
| first_replica_excess_ps | 1.73 | 3.93 | 1.45 |
| first_placed_edge_ns | 19.48 | 19.20 | 19.66 |
| step_error_pct | 4.5 | 3.8 | 5.2 |
| first_correction_pct, transistors against model | 10.7 against 12.8 | 7.2 against 8.4 | 15.8 against 17.7 |

With a clean start the transistor loop corrects 11 to 16 % less than the model at every corner. The gap is now systematic, and it is taken up in the attempts on the fallback's agreement with the model.
