# cp_int: no room for a boost of 12 at the top of the window

The boost DAC adds three units of current for every unit of the base DAC while inj_en is set, so the pump runs at four times its code current. The injected loop's slow mode needs about 11 at ss, and we tried to reach it by giving the boost DAC eleven units for every base unit. At code 7 the pump then carries about 90 uA, against 35 uA before.

The single pump path cannot carry that current at ss with out at vmid + 0.25 V. Only about 0.43 V then remains between vdd and out for the PMOS source, its cascode and the up switch. In the pump testbench at ss the zero at that end of the window, code 7 with the boost, reached 149 ps with the mirror unchanged. The boost read from the same run at vmid and code 3 was 9.4, where the 3.88 of the present DAC scales to about 11.6. The up cascode most likely runs short of headroom already at vmid, because the gap grows with the current and no variant with the 20/0.5 cascode came closer than 9.8.

Each device that restores the up current at the top loads a node that the boost-off case cannot afford:

- Wider PMOS cascodes (42/0.35 instead of 20/0.5) add junction capacitance on node_up. The boost-off zero at the bottom of the window moved from -7 to -25 ps.
- A 2 um up switch, with the replica's up switch widened to match, brings the boost-on zeros at vmid and at the bottom of the window within 3 ps. Its channel charge moves the boost-off zero at the top of the window to -26 ps, and the top with code 7 and the boost is still 36 ps.
- Wider PMOS sources (60/0.5) alone keep every boost-off zero within 7 ps but leave the top with code 7 and the boost at 101 ps.

None of these variants was kept, and cp_int still has the boost of four. A larger boost needs its own current path whose switches stay idle while inj_en is low, so that the boost-off pump keeps its 1 um switches and small nodes. The boost path would need its own dn copy and replica trim. The figures are in the attempts on the slow mode.

The boost has since been built as a branch of its own beside the base pump (notes on the boost's switches and dump node, and the model note on the boost).
