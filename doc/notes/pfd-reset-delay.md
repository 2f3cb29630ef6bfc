# PFD reset pulse too wide with an inverter delay

The first PFD drove the flip-flop resets from a nand2 followed by two inverters. In the PFD bench at tt with ref_pfd and fb arriving together, up and dn were both high for 284 ps, above the 150 to 250 ps we aim for, and 409 ps at ss.

The reset-to-output delay of sky130_fd_sc_hd__dfrtp_1 is already about 200 ps at tt, so the flip-flops need no extra delay to keep the dead zone closed. We removed the two inverters and the nand2 now drives RESET_B directly. RESET_B is then low for 252 ps at tt, 356 ps at ss and 188 ps at ff, and up and dn overlap for 269, 396 and 186 ps. The stronger dfrtp_2 and dfrtp_4 were tried as well and gave no shorter pulse.
