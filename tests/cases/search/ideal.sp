* ----------------------------------------------------------------------------
* ideal.sp    setup of ideal delay lines, known pass/fail offset
* ----------------------------------------------------------------------------

* Data reaches two gates through a lossless line of 0.7 ns, and the clock
* through lines of 0.5 ns (rising output) and 0.4 ns (falling output). Each
* gate switches when the later of its two lines does, so the output edge
* keeps to 1.1 times its clock line's delay for a setup of at least
* 0.7 - 1.1 * 0.5 = 0.15 ns (rise) and 0.7 - 1.1 * 0.4 = 0.26 ns (fall).
* The matched lines halve the swing.

.param z0=50

* Clock, rising at 4 ns and 10 ns
Vclock clock 0 PULSE(0 $vdd $clock_start $ramp $ramp $clock_width $clock_period)

* Data, rising before the first clock edge and falling before the second,
* each edge at an offset of its own, where the pulse's width places the
* fall. ngspice 45 carried state of these lines from one transient of a
* deck to the next, so that one transient of seven gave another output
* with another environment, and an altered PWL here ended in a heap error.
* Each transient is therefore followed by a reset, and the data source is
* a pulse.
Vdata data 0 PULSE($data_pulse)

* Lines
Rdata data data_s {z0}
Tdata data_s 0 data_d 0 Z0={z0} TD=0.7n
RLdata data_d 0 {z0}

Rclock_a clock clock_as {z0}
Tclock_a clock_as 0 clock_a 0 Z0={z0} TD=0.5n
RLclock_a clock_a 0 {z0}

Rclock_b clock clock_bs {z0}
Tclock_b clock_bs 0 clock_b 0 Z0={z0} TD=0.4n
RLclock_b clock_b 0 {z0}

* Gates
Brise rise 0 V = 2*min(v(clock_a), v(data_d))
Bfall fall 0 V = $vdd - 2*min(v(clock_b), $vdd/2 - v(data_d))

.control
set num_threads=1
set filetype=binary
save $saves
$runs
.endc

.end
