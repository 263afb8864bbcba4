* model_card.sp  model card values of each device bin at $corner
* ==============================================================================
*  model_card.sp  TOXE, DLC, CGSO and CGDO of the bins that ngspice picks
* ==============================================================================

$model_header

$devices

.control
op
$queries
rusage time
.endc

.end
