| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of the amplifier | at least 50 | 48.5 | dB | ss | 48.5 | 61.25 | missed on the schematic |
| Offset, printed twice at tt | at most 10 | 9 | mV | ss | -2 | 9 | met on the schematic |
| Bandwidth between two limits | at least 1.2, at most 3 | 1.1 | MHz | ss | 1.1 | 3.05 | missed on the schematic |
| Power | at most 12 | 5.985 | mW | tt | 5.985 | 5.985 | met on the schematic |
| Spread over the mismatch run | at most 4 | 5.5 | deg | tt sample 2 | 1 | 5.5 | missed on the schematic |
| Jitter estimate | at most 9 | 32.4 | ps | ss | 22.9 | 32.4 | missed on the schematic |
| Failed checks | at most 0 | 1 |  | tt | 1 | 1 | missed |
| Setup slack | at least 0 |  | ns |  |  |  | not measured |
| Pump zero | at least -10, at most 10 | 6.98 | ps | ss | -4.88 | 6.98 | met on the schematic |
| Duty cycle over the mismatch run | at least 47, at most 53 | 46.5 | % | tt sample 2 | 46.5 | 53.4 | missed on the schematic (stretch) |
