* playback_dc.sp  $model $params at $corner
* ==============================================================================
*  playback_dc.sp  table2D source beside the transistor, unsampled bias
* ==============================================================================

$model_header

.model ids_table table2d (offset=0 gain=1 order=2 file="ids.table")

* ------------------------------------------------------------------------------
*  Half-step grid, driven by Vg and Vd
* ------------------------------------------------------------------------------

Vrail   s      0      $rail
Vg      $gate_nodes   0
Vd      $drain_nodes  0
$grid_pair

* ------------------------------------------------------------------------------
*  Drawn points, driven by pwl of the point index
* ------------------------------------------------------------------------------

Vindex  index  0      0
Bg      $drawn_gate_nodes   V = pwl(v(index),
$drawn_gate
+ )
Bd      $drawn_drain_nodes  V = pwl(v(index),
$drawn_drain
+ )
$drawn_pair

* ------------------------------------------------------------------------------
*  Runs
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

dc Vd $half_start $half_stop $step Vg $half_start $half_stop $step
let spice = i(Vsense_grid)
let table = i(Vtable_grid)
wrdata half.dat spice table
destroy all

dc Vindex 0 $last_index 1
let spice = i(Vsense_drawn)
let table = i(Vtable_drawn)
wrdata drawn.dat spice table
rusage time
.endc

.end
