* cell_arcs.sp  $cell arc states over slew and load at $corner
* ==============================================================================
*  cell_arcs.sp  arc states of one cell over slew and load
* ==============================================================================

$model_header
$netlist

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------

Vpwr    VPWR   0      $vdd
Vpb     VPB    0      $vdd
Vgnd    VGND   0      0
Vnb     VNB    0      0

* ------------------------------------------------------------------------------
*  Inputs behind 0 V sources, loads behind 0 V sources
* ------------------------------------------------------------------------------

$inputs
$outputs
Xdut    $ports $cell

* ------------------------------------------------------------------------------
*  One transient a point, the input rising and then falling
* ------------------------------------------------------------------------------

.control
set filetype=binary
set appendwrite

$vectors

$states

rusage time
.endc

.end
