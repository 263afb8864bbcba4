* pin_current.sp  $cell pins and their written capacitance under one current at $corner
* ==============================================================================
*  pin_current.sp  pin slew against its written capacitance, constant current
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
*  Source controls
* ------------------------------------------------------------------------------

* The turn takes the sources from pulling toward the starting rail to pushing
* away from it, so the operating point holds each driven node at that rail.
Vturn   turn   0      pwl(0 -1 $start -1 $end 1)
Vsense  sense  0      1
Vamp    amp    0      0

* ------------------------------------------------------------------------------
*  Each input under a current source or held, the reference capacitor, loads
* ------------------------------------------------------------------------------

$inputs
$reference
$outputs
Xdut    $ports $cell

* ------------------------------------------------------------------------------
*  One transient a pin, edge and state, from its own operating point
* ------------------------------------------------------------------------------

.control
set filetype=binary
set appendwrite

$runs

rusage time
.endc

.end
