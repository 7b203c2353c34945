* ----------------------------------------------------------------------------
* lost_vector.sp    RC low-pass writing a vector it does not have
* ----------------------------------------------------------------------------

VIN in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 100f

.control
set num_threads=1
set filetype=binary
tran 10p 5n 0 10p
write ${name}.raw v(out) v(q_0)
.endc

.end
