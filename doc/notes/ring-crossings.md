# ring: runs at the specification's crossings

The ring bench was run outside CI at the crossings of devices, temperature, supply and passives that the three sign-off corners do not cover. Each run used a private configuration that includes the locked limits and adds these corners, with the same benches/ring.sp (working tree on top of 5b515b3):

    signoff sim build/A/crossings.toml ring --corner NAME --out build/A/cross-NAME

The window margin does not depend on the corner's own temperature and supply, because the bench always chooses and runs the 800 MHz band at -40 and 105 C and at 1.71 and 1.89 V. It follows the devices and passives only, so ss_cold repeats the ss figure and ff_hot_low repeats the ff figure.

| Corner | Devices | vdd | Temperature | res, cap | f_min_mhz | f_max_mhz | overlap_min_pct | window_margin_mv | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high | 322.4 | 1082.2 | 21.99 | 79.2 | 1.73 |
| ff_hot_low | ff | 1.71 V | 105 C | low | 450.2 | 1191.2 | 5.31 | 59.2 | 1.92 |
| ss_res_low | ss | 1.71 V | 105 C | low | 462.9 | 1145.3 | 6.03 | 108.7 | 1.75 |
| ff_res_high | ff | 1.89 V | -40 C | high | 368.7 | 1181.2 | 18.78 | 77.6 | 1.87 |

Every row is met at these crossings: range_low (at most 600 MHz), range_high (at least 800 MHz), band_overlap (at least 5%) and the window margin (at least 0 mV). The overlap is closest to its limit at ff devices and 105 C (5.31%), where gm / I_0 in the V-to-I is lowest. The quad bench is not built, so quadrature and duty cycle were not run at these crossings.
