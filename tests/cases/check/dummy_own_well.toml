# The A|BB|A pair in isolated p-wells as built: every dummy tied to its own well's source
build = "primitives/pair_isolated_n.toml"
expect = "pass"

[figures]
"gates" = 10
"rows" = 1
"fingers.A" = 2
"fingers.B" = 2
"dummies" = 6
"dummies.row_ends" = 2
"dummies.off_body" = 0
"rings.closed" = 5
"rings.open" = 0
"rings.around_all" = 2
"centroid.worst_nm" = 0.0
