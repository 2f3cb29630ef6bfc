include = "signoff/small.limits.toml"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[spec]]
name = "zero"
figure = "amp.zero_ps"
min = -10
max = 10
unit = "ps"
about = "Pump zero"

[[spec]]
name = "duty"
figure = "amp.duty_pct"
min = 47
max = 53
unit = "%"
samples = 3
stretch = true
about = "Duty cycle over the mismatch run"
