include = "signoff/gripe.limits.toml"
name = "gripe"

[library]
layout = "build/gds/{cell}.gds"

[[spec]]
name = "slice_vce_min"
figure = "slice_vce.vce_min_v"
min = 0.5
unit = "V"
about = "every conducting npn13G2 of the slice's chain out of saturation"
