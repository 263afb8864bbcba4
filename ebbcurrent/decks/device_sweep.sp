* device_sweep.sp  $model $params at $corner
* ==============================================================================
*  device_sweep.sp  drain current and terminal charge of one device
* ==============================================================================

$model_header

* ------------------------------------------------------------------------------
*  Device
* ------------------------------------------------------------------------------

Vrail   s      0      $rail
Vg      $gate_nodes   pwl(
$gate_pwl
+ )
Vd      $drain_nodes  pwl(
$drain_pwl
+ )
X1      d g s s $model $params

.options reltol=1e-5 abstol=1e-15 chgtol=1e-18

* ------------------------------------------------------------------------------
*  Sweeps
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

* drain current over the grid
dc Vd $low $high $step Vg $low $high $step
let ids = -i(Vd)
wrdata current.dat ids
destroy all

* gate and drain ramps for terminal charge
tran $tstep $tstop 0 $tmax
let vgs = $vgs_expr
let vds = $vds_expr
let ig = -i(Vg)
let idrain = -i(Vd)
wrdata ramps.dat vgs vds ig idrain
rusage time
.endc

.end
