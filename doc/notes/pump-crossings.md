# Pumps at the crossed corners

The pump bench was run outside CI at the four crossings of devices, temperature, supply and passives that the sign-off corners leave out, the same four as for the ring. Each run used a private configuration that includes signoff/siclo.toml and adds the corners, with the same benches/pump.sp:

    signoff sim build/h2/crossings.toml pump --corner NAME --out build/h2/cross-NAME

| Corner | Devices | vdd | Temperature | res, cap | pump_zero_ps | pump_zero_abs_ps | Case of the largest zero | rp_ip_v | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high | −6.48 | 9.68 | top, code 0, boost on | 0.2953 | 1.51 |
| ff_hot_low | ff | 1.71 V | 105 °C | low | 1.44 | 4.35 | top, code 7, boost off | 0.3723 | 1.30 |
| ss_res_low | ss | 1.71 V | 105 °C | low | −1.65 | 10.53 | top, code 7, boost off | 0.3577 | 1.64 |
| ff_res_high | ff | 1.89 V | −40 °C | high | 1.03 | 3.01 | bottom, code 7, boost off | 0.3328 | 2.18 |

pump_zero and rp_ip hold at every crossing, and pump_zero_window misses at one:

- With ss devices and low resistors, the base pump without the boost reaches −10.53 ps at the window's top with code 7, against −5.07 ps at ss. The charge at equal edges leans toward up, so the dn current falls short there, and the low poly resistance raises the pump's input current by about a third. The cause has not been traced further, and the miss has not been repaired. The boost branch is within 3 ps at this corner.
- With ss devices at −40 °C every zero at the window's top moves positive, with the boost on (9.68 ps at code 0, 7.06 ps at code 7) and off (7.83 and 4.98 ps). The row is met with 0.3 ps to spare. The boost's dump capacitor and the balanced replica brought the boost-on figure down from 12.47 ps (notes on the boost's dump node and replica switches). A DC run of cp_int alone with up or dn held on (a private deck on the same configuration) leaves dn at most 1.3 % above up with the boost on and 0.2 % with it off, so most of the error arises while the switches change over. With the boost on, the PMOS up switches carry their current in saturation, with node_bu up to 0.43 V above vi at this corner.

The replica change, which carries no current with the boost off, also moved the boost-off zero at vmid with code 3 at this corner from −2.01 to −7.87 ps, while the other boost-off cases moved by under 0.01 ps. We have not found why, so the figures at this corner may hold a few ps of an effect that the bench does not control.

Both corners are outside the CI corners but inside the specification's range of supply and temperature. The runs used the tree of commit e21595c.

## Again with C_I at 12.5 pF

cp_int's C_I went from 10 to 12.5 pF (design note on K_V on vp read with the tail copy following), so the pump bench was run again at the four crossings on commit fc765a4, with a private configuration that includes signoff/siclo.toml and adds the same four corners (`signoff sim build/cross/crossings.toml pump --corner NAME --out build/cross/cross-NAME`). Every figure of the table above read the same to its last printed digit: pump_zero_ps −6.48, 1.44, −1.65 and 1.03, pump_zero_abs_ps 9.68, 4.35, 10.53 and 3.01, and rp_ip 0.2953, 0.3723, 0.3577 and 0.3328 V at ss_cold, ff_hot_low, ss_res_low and ff_res_high. The bench holds vi at each point, so C_I does not reach these figures. pump_zero_window still misses at ss_res_low (pending item pump-crossings). The runs took 1.30, 1.16, 1.15 and 1.42 CPU minutes, four at a time beside three other simulations.
