# Loop: the whole run's end read as short

The whole transistor run at tt, 9 µs past the pump's enable, ran for 189 CPU minutes and then failed its own check that the record reaches the end that the alignment set: the last point lay at 9.190131 µs against an end of 9.190134 µs. The alignment script sets `finish`, and ngspice's `stop when time > finish` stopped the run with its last written point 3.3 ps short of it, inside one 7 ps step. The check allowed 1 ps.

The check now allows one step of the run (its tstep), which is what the stop can leave. The record of that run was read again with the bench's own settling, power and free-oscillator code, with no new simulation.
