* ----------------------------------------------------------------------------
* bins.sp    model bin of every inner device of one cell
* ----------------------------------------------------------------------------

* $title

$models
$cell

.options reltol=1e-4

$instance

.control
set num_threads=1
set altshow
op
$shows
.endc

.end
