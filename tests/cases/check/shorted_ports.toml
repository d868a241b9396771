# A metal2 strip from the DA bus to the DB bus shorts the ports between them
build = "primitives/pair_abba_n.toml"
expect = "fail"
says = ["are one net"]

[[edit]]
bridge = ["DA", "DB"]
