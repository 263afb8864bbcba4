* cell_logic.sp  static output levels of $cell at $corner
* ==============================================================================
*  cell_logic.sp  operating point of one cell at every input vector
* ==============================================================================

$model_header
$netlist

* ------------------------------------------------------------------------------
*  Rails, inputs and cell
* ------------------------------------------------------------------------------

Vdd     vdd    0      $vdd
$sources
$instance

* ------------------------------------------------------------------------------
*  One operating point a vector, first input as the top bit
* ------------------------------------------------------------------------------

.control
echo "pattern $names" > logic.dat
let pattern = 0
while pattern < $vectors
$alters
op
echo "$$&pattern $levels" >> logic.dat
let pattern = pattern + 1
end
rusage time
.endc

.end
