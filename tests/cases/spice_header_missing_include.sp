* small model header that includes a file not written
.include "spice_absent_models.sp"
.temp 25
