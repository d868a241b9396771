* Test case: sections in the form of the kit's sky130.lib.spice

.lib good
.param corner_factor=1
.include parameters_fet_good.spice
.endl good

.lib half
.param corner_factor=0.5
.include parameters_fet_good.spice
.endl half

.lib missing
.param corner_factor=1
.include parameters_fet_missing.spice
.endl missing

.lib garbled
.param corner_factor=1
.include parameters_fet_garbled.spice
.endl garbled

.lib no_factor
.include parameters_fet_good.spice
.endl no_factor
