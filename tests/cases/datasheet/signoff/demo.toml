include = "signoff/demo.limits.toml"

[library]
cells = ["core", "pass"]

[[cell]]
name = "core"
layout = "core.gds"

[[bench]]
name = "reg"
deck = "reg.sp"

[[bench]]
name = "noise"
deck = "noise.sp"

[[spec]]
name = "peak"
figure = "reg.peak_mv"
about = "peak after a step"
unit = "mV"
max = 125
stretch = true

[[spec]]
name = "noise_1k"
figure = "noise.vn_1k_nv"
about = "output noise density at 1 kHz"
unit = "nV/sqrt(Hz)"
max = 300
