# MiM 2:1 array as built: columns D A B A D over four rows, two of them active
build = "primitives/mim_2to1.toml"
expect = "pass"

[figures]
"units" = 20
"rows" = 4
"columns" = 5
"units.A" = 4
"units.B" = 2
"dummies" = 14
"dummies.row_ends" = 8
"dummies.column_ends" = 10
"rings.closed" = 1
"rings.units_outside" = 0
"rings.around_all" = 1
"centroid.A_nm" = 0.0
"centroid.B_nm" = 0.0
"centroid.A_B_nm" = 0.0
"centroid.worst_nm" = 0.0
