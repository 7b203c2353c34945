* ----------------------------------------------------------------------------
* polarity.sp    series gate source against inner delvto on one device
* ----------------------------------------------------------------------------

* $title

$models
$netlists

.options reltol=1e-4
.temp $temp

* Supplies and gate
Vdd vdd 0 $vdd
Vg g 0 $gate

* One instance a route, each with its own drain source
$instances

.control
set num_threads=1
set filetype=binary
$controls
dc Vg $start $stop $step
write $raw $saves
.endc

.end
