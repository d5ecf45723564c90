* Test input: a model library with one process section that calls another and includes passives
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.lib core_library.spice shared
.include rescap/res_typical__cap_typical.spice
.endl tt

.lib ff
.include continuous/parameters_fet_ff.spice
.endl ff

.lib shared
.include "continuous/models_resistors.spice"
.endl shared
