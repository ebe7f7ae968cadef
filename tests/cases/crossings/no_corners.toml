include = "signoff/ikatrim.toml"
name = "sample"
