# A clean 1:3 mirror checked against the 1:4 recipe: both take two rows and
# four dummies, so only the output's finger count tells them apart
build = "tests/cases/mirror_1to3_n.toml"
recipe = "primitives/mirror_1to4_n.toml"
expect = "fail"
says = ["device B has 6 fingers, the recipe asks for 8"]

[figures]
"rows" = 2
"fingers.A" = 2
"fingers.B" = 6
"dummies" = 4
