* ----------------------------------------------------------------------------
* ideal.sp    ring of ideal switches and delay lines, known period
* ----------------------------------------------------------------------------

* One inverting and two buffering switches, each behind a matched lossless
* line, so that one edge travels the loop and the period is twice the sum
* of the line delays, 2 * (0.7 + 1.1 + 1.3) ns = 6.2 ns. The lines halve
* the swing, so each switch turns at a quarter of VDD.

.param vdd=1.6 z0=50

B1 o1 0 V = {vdd/2} $invert{vdd/2}*tanh(200*(v(i1)-{vdd/4}))
R1 o1 s1 {z0}
T1 s1 0 e1 0 Z0={z0} TD=0.7n
RL1 e1 0 {z0}

B2 o2 0 V = {vdd/2} + {vdd/2}*tanh(200*(v(e1)-{vdd/4}))
R2 o2 s2 {z0}
T2 s2 0 e2 0 Z0={z0} TD=1.1n
RL2 e2 0 {z0}

B3 o3 0 V = {vdd/2} + {vdd/2}*tanh(200*(v(e2)-{vdd/4}))
R3 o3 s3 {z0}
T3 s3 0 i1 0 Z0={z0} TD=1.3n
RL3 i1 0 {z0}

.control
set num_threads=1
set filetype=binary
tran 10p $stop 0 50p uic
write ring.raw v(i1)
.endc

.end
