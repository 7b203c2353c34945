* ----------------------------------------------------------------------------
* aborts.sp    transient that aborts with "Timestep too small" at 2 ns
* ----------------------------------------------------------------------------

* An ideal comparator in a loop with its own RC: from 2 ns on, the output
* has no solution, ngspice gives up, writes the points it has and still
* exits 0 through the quit below.

B1 out 0 V = time > 2n ? (v(slow) > 0.5 ? 0 : 1) : 0
R1 out slow 1k
C1 slow 0 1f

.control
set num_threads=1
set filetype=binary
save v(out) v(slow)
tran 1p 10n 0 10p
write ${name}.raw v(out) v(slow)
quit 0
.endc

.end
