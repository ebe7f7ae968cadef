include = "signoff/ikatrim.toml"
name = "sample"

[[corner]]
name = "ff_hot_low_supply"
process = "ff"
vdd = 1.62

[[corner]]
name = "sf_cold"
process = "sf"
