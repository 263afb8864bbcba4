* charge_transient.sp  terminal charge by a separate transient
* ==============================================================================
*  charge_transient.sp  gate and drain charge of one device by integration
* ==============================================================================

$model_header

* ------------------------------------------------------------------------------
*  Device with sensed gate and drain
* ------------------------------------------------------------------------------

Vrail   s      0      $rail
Vgate   g_src  0      pwl($gate_pwl)
Vdrain  d_src  0      pwl($drain_pwl)
Vsg     g_src  g      0
Vsd     d_src  d      0
X1      d g s s $model $params

.options reltol=1e-5 abstol=1e-15 chgtol=1e-18

* ------------------------------------------------------------------------------
*  Gate ramp at Vds = 0, drain ramp with the gate off, then drain
*  down and up with the gate on
* ------------------------------------------------------------------------------

.control
tran 0.25p 5n 0 0.5p
meas tran gate_charge integ i(Vsg) from=0.5n to=1.5n
meas tran drain_charge integ i(Vsd) from=2.5n to=3.5n
meas tran drain_down integ i(Vsd) from=4n to=4.2n
meas tran drain_up integ i(Vsd) from=4.5n to=4.7n
echo "gate_charge $$&gate_charge" > charge.txt
echo "drain_charge $$&drain_charge" >> charge.txt
echo "drain_down $$&drain_down" >> charge.txt
echo "drain_up $$&drain_up" >> charge.txt
.endc

.end
