kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "drawn_range"
figure = "oscillator.f_max_mhz"
min = 800
unit = "MHz"
about = "Highest frequency of the drawn oscillator"
