* taper_sweep.sp  tapered chains into 100 Cin at $corner
* ==============================================================================
*  taper_sweep.sp  one chain for each stage ratio, and one at a_opt
* ==============================================================================

$model_header

* ------------------------------------------------------------------------------
*  Input and chains
* ------------------------------------------------------------------------------

Vdd     vdd    0      $vdd
Vin     in     0      pulse(0 $vdd $delay $ramp $ramp $width $period)
$chains

* ------------------------------------------------------------------------------
*  Delay of each chain, both edges
* ------------------------------------------------------------------------------

.control
tran $tstep $tstop 0 $tmax
$measures
rusage time
.endc

.end
