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

## With the filtered V-to-I

The runs were repeated once the V-to-I took its tail gates through the bias filter, its vp pair in weak inversion on a copy of I_v, at twice its former current (commit d368d7c, whose circuits are those of 3d8bc27), by the same method:

    signoff sim build/h1/crossings.toml ring --corner NAME

| Corner | f_min_mhz | f_max_mhz | overlap_min_pct | window_margin_mv | CPU minutes |
|---|---|---|---|---|---|
| ss_cold | 318.2 | 1096.7 | 23.46 | 83.3 | 1.61 |
| ff_hot_low | 454.4 | 1206.4 | 6.17 | 90.7 | 1.60 |
| ss_res_low | 459.9 | 1154.9 | 6.91 | 91.6 | 1.59 |
| ff_res_high | 369.0 | 1204.0 | 19.99 | 3.4 | 1.70 |

Every row is still met. The window margin at ff devices with high resistors fell from 77.6 to 3.4 mV. Without the filter's MIM capacitor (commit 93ae533) the same corner reads 9.5 mV, with range_high 1211.9 MHz and overlap_min_pct 20.95.

That change moves no operating point, so the difference shows that the bench's own steps of vi move I_0. Each step kicks the filtered tail gate through the sinks' gate-drain capacitance, and the kick stays for the filter's 40 µs, far longer than the bench's 60 ns a band. At the three sign-off corners the same change moved range_high by +0.5 to +0.6 % and the window margin by −23 mV (ss), +6 mV (tt) and −2 mV (ff). Scaling the kick with the line's capacitance, the ring bench's frequencies at the top of the window read about 1 to 2 % high, an offset that a part in lock, where vi moves slowly and the kick leaks away, would not see. The bench has not been changed.

## With the copy-gate filter, and the bench's filters bypassed

The runs were repeated once the vp tail copy took its gate through a filter of its own (commit acac4b1, which merges the copy-gate filter and the start-up bench), by the same method:

    signoff sim build/crossings.toml ring --corner NAME --out FOLDER

| Corner | f_min_mhz | f_max_mhz | overlap_min_pct | window_margin_mv | CPU minutes |
|---|---|---|---|---|---|
| ss_cold | 318.2 | 1095.6 | 23.31 | 108.7 | 1.53 |
| ff_hot_low | 454.4 | 1203.3 | 5.81 | 88.9 | 1.54 |
| ss_res_low | 459.9 | 1154.1 | 6.77 | 141.5 | 1.18 |
| ff_res_high | 369.0 | 1197.6 | 19.22 | −2.7 | 1.22 |

The window margin at ff devices with high resistors read −2.7 mV, below its limit of 0 mV. This is the bench's kick of the filtered tail gate described above, not a property of a settled part. The bench now holds vi_rst and copy_track high, as they are through band search, so both gate filters are shorted and each step of vi reaches I_0 and the copy at once. The filters pass DC, so the frequencies read are those of a settled part in lock. The runs on that bench (working tree on top of acac4b1, the same command, and `signoff sim signoff/siclo.toml ring --corner CORNER --out FOLDER` for the sign-off corners):

| Corner | f_min_mhz | f_max_mhz | overlap_min_pct | window_margin_mv | CPU minutes |
|---|---|---|---|---|---|
| ss_cold | 318.2 | 1086.5 | 23.32 | 108.4 | 1.17 |
| ff_hot_low | 454.5 | 1200.0 | 5.79 | 89.1 | 1.22 |
| ss_res_low | 460.0 | 1148.8 | 6.76 | 141.3 | 1.22 |
| ff_res_high | 369.0 | 1195.5 | 19.06 | 181.4 | 1.34 |
| tt | 417.5 | 1193.0 | 11.40 | 127.5 | 1.28 |
| ss | 388.6 | 1029.1 | 6.71 | 108.4 | 1.19 |
| ff | 441.7 | 1377.7 | 18.45 | 89.1 | 1.28 |

Every row is met at the crossings and at the sign-off corners. With the kick gone the tops of the window read 0.3 to 1.3 % lower, and the band overlap at ff devices and 105 C (5.79 %) is still the closest to its limit.
