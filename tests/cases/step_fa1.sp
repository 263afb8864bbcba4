* step_fa1.sp  fa_1 A to SUM at one time step limit
* ==============================================================================
*  step_fa1.sp  fa_1 A to SUM rising, 10 ps slew into 0.5 fF
* ==============================================================================

$model_header
$netlist

* ------------------------------------------------------------------------------
*  Stimulus
* ------------------------------------------------------------------------------

Vdd     vdd    0      $vdd
Vin     a      0      pwl(0 0 $ramp_start 0 $ramp_stop $vdd)
Xdut    a 0 0 0 0 vdd vdd cout sum sky130_fd_sc_hd__fa_1
Cload   sum    0      $load

* ------------------------------------------------------------------------------
*  Delay and slew
* ------------------------------------------------------------------------------

.control
tran $tstep $tstop 0 $tmax
meas tran delay trig v(a) val=$half rise=1 targ v(sum) val=$half rise=1
meas tran slew trig v(sum) val=$low rise=1 targ v(sum) val=$high rise=1
echo "delay $$&delay" > step.txt
echo "slew $$&slew" >> step.txt
.endc

.end
