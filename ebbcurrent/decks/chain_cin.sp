* chain_cin.sp  input capacitance of the first chain stage at $corner
* ==============================================================================
*  chain_cin.sp  charge drawn by a clkinv_1-sized stage loaded by its twin
* ==============================================================================

$model_header

* ------------------------------------------------------------------------------
*  Stage and its load
* ------------------------------------------------------------------------------

Vdd     vdd    0      $vdd
Vin     src    0      pwl(0 0 $rise_start 0 $rise_stop $vdd $fall_start $vdd $fall_stop 0)
Vsense  src    in     0
$stages

* ------------------------------------------------------------------------------
*  Input charge over each edge
* ------------------------------------------------------------------------------

.control
tran $tstep $tstop 0 $tmax
meas tran charge_rise integ i(Vsense) from=$rise_from to=$rise_to
meas tran charge_fall integ i(Vsense) from=$fall_from to=$fall_to
echo "charge_rise $$&charge_rise" > cin.dat
echo "charge_fall $$&charge_fall" >> cin.dat
rusage time
.endc

.end
