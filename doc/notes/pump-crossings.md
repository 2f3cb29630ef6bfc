# Pumps at the crossed corners

The pump bench was run outside CI at the four crossings of devices, temperature, supply and passives that the sign-off corners leave out, the same four as for the ring. Each run used a private configuration that includes signoff/siclo.toml and adds the corners, with the same benches/pump.sp:

    signoff sim build/h2/crossings.toml pump --corner NAME --out build/h2/cross-NAME

| Corner | Devices | vdd | Temperature | res, cap | pump_zero_ps | pump_zero_abs_ps | Case of the largest zero | rp_ip_v | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high | −4.31 | 10.04 | top, code 0, boost on | 0.2953 | 1.50 |
| ff_hot_low | ff | 1.71 V | 105 °C | low | 1.76 | 5.41 | bottom, code 0, boost on | 0.3723 | 1.33 |
| ss_res_low | ss | 1.71 V | 105 °C | low | −0.49 | 10.68 | top, code 7, boost off | 0.3577 | 1.21 |
| ff_res_high | ff | 1.89 V | −40 °C | high | 3.35 | 3.35 | vmid, code 3, boost on | 0.3328 | 1.30 |

pump_zero and rp_ip hold at every crossing. pump_zero_window misses at two of them:

- With ss devices at −40 °C every zero at the window's top moves positive, with the boost on (10.04 ps at code 0, 8.58 ps at code 7) and off (7.83 and 4.98 ps). Both pumps lose up current there, and the boost's dump capacitor only brought the boost-on figure down from 12.47 ps (note on the boost's dump node). The cause has not been traced further.
- With ss devices and low resistors, the base pump without the boost reaches −10.68 ps at the window's top with code 7, against −5.17 ps at ss. The charge at equal edges leans toward up, so the dn current falls short there, and the low poly resistance raises the pump's input current by about a third. The cause has not been traced further. The boost branch is within 2 ps at this corner.

Both misses are outside the CI corners but inside the specification's range of supply and temperature, and neither has been repaired. The runs used the working tree of commit e2ae2ba.
