# Slow mode of the injected loop

The injected loop's slow mode must decay with a time constant of at most 10 reference cycles at every corner (design review DR14), so that the settling run is short. The model bench prints it as slow_mode_cycles, with boost_needed, the smallest boost of cp_int that brings it within 10 cycles at both window ends and every ratio. The row slow_mode of the model bench holds it to 10 cycles.

## Current state

Met at every corner. cp_int's boost is now a branch of its own at 13 times the base current, 14 times in all (design review C7, design note on the model's boost), and cp_prop runs at a quarter of its current in injected lock. The model bench reads a slow mode of 6.94, 8.08 and 3.92 cycles at tt, ss and ff against 10, with a measured boost of 13.4 to 14.2 where it asks for 3.33, 3.49 and 5.89, on `signoff sim signoff/siclo.toml model --corner tt,ss,ff`, commit c2a211c. The row slow_mode now holds the figure in CI. The sections below are the history at the old boost of 3.9.

## Figures by run

The figure has moved with the model's inputs while cp_int kept its boost of about 3.9.

| Run | Model inputs | tt | ss | ff | boost_needed |
|---|---|---|---|---|---|
| `signoff sim ... model --corner C`, working tree on top of 0fe5a1a (design note on the model's boost) | β 0.25, design pump currents | 22 | 32 | 15 | 7.5, 10.4 and 5.5 |
| `signoff sim ... loop --corner tt --out build/E/run-tt-2`, working tree on top of 0fe5a1a at about 19:50 UTC (design note on the model against transistors from the second comparison) | the loop bench's presets | 19.9 | | | about 7.4 at tt and 6.2 at ss |
| CI run of commit f26f47e | model bench of that commit | 20.5 | 29.0 | 14.6 | |
| `make model` at each corner, commits bf8fd5b, 0958ea1 and 392ed29 | pump currents measured at both window ends (boost 3.77 to 3.89) | 18.4 | 22.3 | 17.8 | 6.2 to 7.0 |
| `signoff sim ... model --corner C`, clean exports of commits a577827 and f7305f3 (design note on the model bench's CPU) | as above | 18.33 | 22.13 | 17.86 | 6.23, 6.95 and 6.34 |
| CI run of commit e70fcc2 | as above | 18.3 | 22.1 | 17.9 | 6.2, 7.0 and 6.3 |

The first run took β at 0.25 and gave 22, 32 and 15 cycles, with a boost of about 11 to bring every corner within 10 cycles. The later runs measure β and the pump currents at the corner, and they ask for 6.2 to 7.0.

## Attempts at a larger boost in cp_int

We tried to raise the boost to about 12 in cp_int, aimed at the 10.4 that the first run asked for at ss, and every variant failed the pump zero at ss before the model or loop bench was worth running.

Each variant ran once in the pump testbench at ss, with `signoff sim signoff/siclo.toml pump --corner ss --out build/P/pump-ss-N` on the working tree on top of f26f47e. The boost in the table is the ratio of the charge slopes with and without inj_en, at vmid and code 3. It is read from the same runs and is not the model bench's DC figure. The boost DAC gives eleven units for every base unit in every variant except 3, which gives five. Every variant except 3 also has a trim tail three times wider (W = 30 um).

| Attempt | Change | Boost | pump_zero_ps | pump_zero_abs_ps and case |
|---|---|---|---|---|
| 1 | boost DAC only | 9.4 | 16.1 | 148.6, vmid + 0.25 V, code 7, boost |
| 2 | PMOS sources 60/0.5, PMOS cascodes 42/0.35, NMOS sources 24/0.5, NMOS cascodes 12/0.25 | 8.8 | −32.4 | 58.1, vmid + 0.25 V, code 7, boost (boost-off zeros down to −25.6) |
| 3 | boost DAC at five units for every base unit, mirror unchanged | 5.6 | −4.8 | 24.3, vmid + 0.25 V, code 7, boost |
| 4 | attempt 2 with the NMOS mirror unchanged | 9.0 | −33.9 | 50.1, vmid + 0.25 V, code 7, boost (boost-off zeros down to −25.2) |
| 5 | attempt 4 with the PMOS cascodes unchanged (20/0.5) | 9.3 | −5.5 | 101.1, vmid + 0.25 V, code 7, boost (boost-off zeros within 7 ps) |
| 6 | attempt 5 with 2 um up switches, replica up switch left at 1 um | 9.8 | −31.9 | 43.1, vmid − 0.25 V, code 7, boost |
| 7 | attempt 6 with the replica up switch at 2 um | 9.5 | −1.6 | 36.4, vmid + 0.25 V, code 7, boost (−26.3 at vmid + 0.25 V, code 0, no boost) |
| 8 | attempt 5 with PMOS cascodes 28/0.35 | 8.9 | −21.6 | 72.2, vmid + 0.25 V, code 7, boost |

Attempt 7 comes closest. Its zeros at vmid and at the bottom of the window lie within 3 ps. At the top of the window the current of code 7 with the boost has no headroom, and the 2 um up switch moves the boost-off zero there. None of the variants reaches a boost of 10.4 at ss, most likely because the up cascode runs short of headroom already at vmid (design note on the lack of room for a boost of 12).

No variant was run at tt or ff or in the model or loop bench, and cp_int still has the boost of four. The variants are kept as patches outside the project tree. The boost of 6.2 to 7.0 that the later model runs ask for has not been tried.

The design review (F1) adds that a boost which shortens the slow mode also collects more charge while the start error is removed, so it shortens the settling run by about a sixth at tt, not a third.
