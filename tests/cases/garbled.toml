# Recipe with a broken TOML line
primitive = "pair"
name = "pair_garbled
