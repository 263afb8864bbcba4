* ring.sp  11-stage clkinv_1 ring and one loaded stage at $corner
* ==============================================================================
*  ring.sp  ring oscillator and a clkinv_1 chain with a stage under test
* ==============================================================================

$model_header
$netlist

* ------------------------------------------------------------------------------
*  Ring, started off its balance point
* ------------------------------------------------------------------------------

Vdd     vdd    0      $vdd
$ring
.ic v(n0)=0

* ------------------------------------------------------------------------------
*  Chain, third stage under test
* ------------------------------------------------------------------------------

Vin     c0     0      pulse(0 $vdd $delay $ramp $ramp $width $period)
$chain

* ------------------------------------------------------------------------------
*  Periods and stage delays
* ------------------------------------------------------------------------------

.control
tran $tstep $tstop 0 $tmax
meas tran span trig v(n0) val=$half rise=$first targ v(n0) val=$half rise=$last
meas tran stage_fall trig v(c2) val=$half rise=2 targ v(c3) val=$half fall=2
meas tran stage_rise trig v(c2) val=$half fall=2 targ v(c3) val=$half rise=2
echo "span $$&span" > ring.dat
echo "stage_fall $$&stage_fall" >> ring.dat
echo "stage_rise $$&stage_rise" >> ring.dat
rusage time
.endc

.end
