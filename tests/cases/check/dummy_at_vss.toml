# The leftmost dummy of the A|BB|A pair taken off its well's ring and wired to the VSS ring
# Its diffusion at VSS inside the p-well at SA would forward-bias the well junction.
build = "primitives/pair_isolated_n.toml"
layout_edit = "dummy_to_vss"
expect = "fail"
says = ["is tied to VSS, not to its well's net SA"]

[figures]
"dummies" = 6
"dummies.row_ends" = 1
"dummies.off_body" = 1
"rings.closed" = 5
