* playback_tran.sp  table inverters against transistor inverters at $corner
* ==============================================================================
*  playback_tran.sp  current and charge tables as sources, unused loads and slews
* ==============================================================================

$model_header
$driver

$table_models

* ------------------------------------------------------------------------------
*  Input, clkinv_1 drivers and inverters
* ------------------------------------------------------------------------------

Vdd     vdd    0      $vdd
Vin     in     0      pulse(0 $vdd $delay $ramp $ramp $width $period)
$inverters

* ------------------------------------------------------------------------------
*  One transient a point
* ------------------------------------------------------------------------------

.control
$points
rusage time
.endc

.end
