# Pulse bench at the crossed corners

The project's corners pair slow devices with heat and fast devices with cold. We also ran the pulse bench with the device corner and temperature crossed, from a copy of the project's configuration with two extra corners and the command `python3 benches/pulse.py --no-sensor` (`signoff sim build/B2/siclo-cross.toml pulse --corner ff_hot`, and `ss_cold`, working tree on top of 5b515b3):

- ff_hot: ff devices, 105 °C, 1.71 V, res and cap low
- ss_cold: ss devices, -40 °C, 1.71 V, res and cap high

| Corner | Trim step (ps) | Aligning code, six points | Worst distance from 8 | Trim margin (ps) | beta | Pulse width (ps) | Divider slips | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 15.5 to 16.5 | 7.18 to 8.37 | 0.82 | 104.0 | 0.127 | 204.1 | 0 | 4.62 |
| ss_cold | 33.8 to 37.7 | 4.58 to 9.24 | 3.42 | 169.1 | 0.289 | 324.0 | 0 | 5.02 |

The aligning code stays within 8 ± 4 at both crossed corners, and no pulse position slipped the dividers. The pulse width does not hold. At ss_cold it reaches 324 ps, over the 300 ps that the plan allows, and at ff_hot it sits at 204 ps, 4 ps above the lower end. The width follows ibn, which follows the poly resistor, while the leading-edge chain that was meant to cancel the remaining spread follows the devices, so a corner that crosses the two spreads them apart. The pulse former has not been changed for this. The ss_cold run used the bench with its band runs lengthened from 16 to 20 ns, because band 0 at ss_cold (407 MHz) gave only two clk0 edges after 10 ns and the first run stopped there.
