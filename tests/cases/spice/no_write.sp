* ----------------------------------------------------------------------------
* no_write.sp    RC low-pass whose results are never written
* ----------------------------------------------------------------------------

VIN in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 100f

.control
set num_threads=1
tran 10p 5n 0 10p
destroy all
.endc

.end
