* ----------------------------------------------------------------------------
* arcs.sp    every delay arc of a cell in one transient
* ----------------------------------------------------------------------------

* $title

$models
$netlists

* The Newton tolerance, not the step, set the error at ngspice's default
* reltol of 1e-3. The maximum step follows the output edges, and a tight
* trtol refines the step after each input ramp (the specification,
* section 6).
.options klu reltol=1e-4 trtol=$trtol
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
