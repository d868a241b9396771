# 1:4 mirror with its reference at the row's left end: the output sits one
# finger pitch (1.29 um at L = 1 um) right of the centre and fails
build = "tests/cases/mirror_1to4_wide.toml"
layout_edit = "reference_at_left_end"
expect = "fail"
says = ["centroid: B is 1290.000 nm from the array's centre, the limit is 5 nm",
        "centroid: A is 5160.000 nm from the array's centre"]

[figures]
"fingers.A" = 2
"fingers.B" = 8
"dummies.row_ends" = 2
"centroid.B_nm" = 1290.0
"centroid.A_nm" = 5160.0
"centroid.A_B_nm" = 6450.0
"centroid.worst_nm" = 6450.0
