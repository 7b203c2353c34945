* ----------------------------------------------------------------------------
* ring.sp    inv_1 rings with and without a cell's path as a stage
* ----------------------------------------------------------------------------

* $title

$models
$netlists

* The Newton tolerance, not the step, set the error at ngspice's default
* reltol of 1e-3, and trtol is the one of every transient deck (the
* specification, section 6).
.options klu reltol=1e-4 trtol=$trtol
.temp $temp

* Supplies
VVPWR vpwr 0 $vdd
VVGND vgnd 0 0

* Sources
$sources

* Stages
$instances

* Start-up state, one edge in each ring
$initial

.control
set num_threads=1
set filetype=binary
save $saves
tran $tstep $tstop 0 $tmax
write $raw $saves
destroy all
.endc

.end
