* inverter_step.sp  step responses of test inverters at $corner
* ==============================================================================
*  inverter_step.sp  each pairing of an nfet and a pfet into a fixed load
* ==============================================================================

$model_header

* ------------------------------------------------------------------------------
*  Input step and inverters
* ------------------------------------------------------------------------------

Vdd     vdd    0      $vdd
Vin     in     0      pwl(0 0 $rise_start 0 $rise_stop $vdd $fall_start $vdd $fall_stop 0)
$inverters

* ------------------------------------------------------------------------------
*  Delays, input 50% to output 50%
* ------------------------------------------------------------------------------

.control
tran $tstep $tstop 0 $tmax
$measures
rusage time
.endc

.end
