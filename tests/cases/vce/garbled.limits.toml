# A specification that is no TOML (the supply decision must fail).
[[corner]
name = "tt"
vdd = 3.3
