* Stand-in for the kit's combined model library, with one good section and
* sections that the characteriser's model reader must refuse

.lib tt
.param mismatch_factor=1
* a comment inside the section
.include models/fet_tt.spice
.include "models/fet_common.spice"
.endl tt

.lib badline
.param corner_factor=1
.include models/fet_tt.spice
.option scale=1.0u
.endl badline

.lib lost
.include models/fet_lost.spice
.endl lost

.lib params
.param corner_factor=1
.endl params

.lib open
.include models/fet_tt.spice
