* small model library with two sections
.lib tt
.include "spice_tt_models.sp"
.endl tt

.lib ff
.include "spice_ff_models.sp"
.endl ff
