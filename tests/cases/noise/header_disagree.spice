.lib sky130.lib.spice tt
.include continuous/parameters_res_high.spice
.temp 27
.param vdd=1.8
