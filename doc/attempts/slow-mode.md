# Slow mode of the injected loop

The injected loop's slow mode must decay with a time constant of at most 10 reference cycles at every corner. With the boost of four in cp_int the model bench gives 22 cycles at tt, 32 at ss and 15 at ff, and it needs a boost of 10.4 at ss. We tried to raise the boost to about 12 in cp_int, and every variant failed the pump zero at ss before the model or loop bench was worth running.

Each variant ran once in the pump testbench at ss, with `signoff sim signoff/siclo.toml pump --corner ss --out build/P/pump-ss-N` on the working tree on top of f26f47e. The boost in the table is the ratio of the charge slopes with and without inj_en, at vmid and code 3. It is read from the same runs and is not the model bench's DC figure. The boost DAC gives eleven units for every base unit in every variant except 3, which gives five. Every variant except 3 also has a trim tail three times wider (W = 30 um).

| Attempt | Change | Boost | pump_zero_ps | pump_zero_abs_ps and case |
|---|---|---|---|---|
| 1 | boost DAC only | 9.4 | 16.1 | 148.6, vmid + 0.25 V, code 7, boost |
| 2 | PMOS sources 60/0.5, PMOS cascodes 42/0.35, NMOS sources 24/0.5, NMOS cascodes 12/0.25 | 8.8 | -32.4 | 58.1, vmid + 0.25 V, code 7, boost (boost-off zeros down to -25.6) |
| 3 | boost DAC at five units for every base unit, mirror unchanged | 5.6 | -4.8 | 24.3, vmid + 0.25 V, code 7, boost |
| 4 | attempt 2 with the NMOS mirror unchanged | 9.0 | -33.9 | 50.1, vmid + 0.25 V, code 7, boost (boost-off zeros down to -25.2) |
| 5 | attempt 4 with the PMOS cascodes unchanged (20/0.5) | 9.3 | -5.5 | 101.1, vmid + 0.25 V, code 7, boost (boost-off zeros within 7 ps) |
| 6 | attempt 5 with 2 um up switches, replica up switch left at 1 um | 9.8 | -31.9 | 43.1, vmid - 0.25 V, code 7, boost |
| 7 | attempt 6 with the replica up switch at 2 um | 9.5 | -1.6 | 36.4, vmid + 0.25 V, code 7, boost (-26.3 at vmid + 0.25 V, code 0, no boost) |
| 8 | attempt 5 with PMOS cascodes 28/0.35 | 8.9 | -21.6 | 72.2, vmid + 0.25 V, code 7, boost |

Attempt 7 comes closest. Its zeros at vmid and at the bottom of the window lie within 3 ps. At the top of the window the current of code 7 with the boost has no headroom, and the 2 um up switch moves the boost-off zero there. None of the variants reaches a boost of 10.4 at ss, most likely because the up cascode runs short of headroom already at vmid. The note on the lack of room for a boost of 12 gives the cause.

No variant was run at tt or ff or in the model or loop bench, and cp_int still has the boost of four. The variants are kept as patches outside the project tree.
