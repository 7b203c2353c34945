* ----------------------------------------------------------------------------
* rc_tran_ac.sp    two-stage RC for the raw reader cross-check
* ----------------------------------------------------------------------------

VIN in 0 DC 0 PULSE(0 1.8 100p 50p 50p 400p 1n) AC 1
R1  in  mid 2k
C1  mid 0   20f
R2  mid out 5k
C2  out 0   10f

.control
set num_threads=1
tran 5p 2n
ac dec 10 1e6 1e11

* Both plots in one binary file
write rc.raw tran1.all ac1.all

* The same plots as ASCII
set filetype=ascii
write rc_ascii.raw tran1.all ac1.all
set filetype=binary

* One plot a write, appended
set appendwrite
setplot tran1
write rc_append.raw
setplot ac1
write rc_append.raw
.endc

.end
