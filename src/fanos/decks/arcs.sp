* ----------------------------------------------------------------------------
* arcs.sp    every delay arc of a cell in one transient
* ----------------------------------------------------------------------------

* $title

$models
$netlists

.options klu
.temp $temp

* Supplies
VVPWR vpwr 0 $vdd
VVGND vgnd 0 0

* Input ramps
$sources

* Cell instances and loads
$instances

.control
set num_threads=1
set filetype=binary
save $saves
$controls
tran $tstep $tstop 0 $tmax
write $raw $saves
destroy all
.endc

.end
