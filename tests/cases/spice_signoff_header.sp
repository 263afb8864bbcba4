* sign-off model header stand-in, typical models at 25 C
.include "spice_tt_models.sp"
.temp 25
