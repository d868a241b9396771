# The left dummy of the first active row loses the via3 that ties its top plate to BOT
build = "primitives/mim_2to1.toml"
layout_edit = "mim_dummy_untied"
expect = "fail"
says = ["row end at (5.000, 15.840) um is not a dummy",
        "which is no group's port and not its bottom plate",
        "found 13 dummies, the recipe asks for 14"]

[figures]
"units" = 20
"dummies" = 13
"dummies.row_ends" = 7
"dummies.column_ends" = 10
"units.A" = 4
"units.B" = 2
