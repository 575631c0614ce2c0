# CPU time of the lock runs

The first lock deck took about 2.8 s of CPU for each microsecond of loop time, against a budget of about 0.7 s for six runs of 22 µs a corner. Profiling with perf showed three quarters of the time in ngspice's evaluation of behavioural-source expressions, and the OSDI oscillator under 1%. ngspice evaluates every B source, with one derivative expression for each node that it reads, at every Newton iteration. The pump was one expression of seven nodes with a table of 16 currents.

The pump was split into a table of one node (the code's current) and a product of five nodes. Enable and gear now gate the detector's outputs with XSPICE gates before the bridges, the hold, gear and preset switches are S elements, and the bias lag was dropped, because the sequence waits 1 µs for a start-up that the bias bench holds within that. Multi-bit bridges were split into one bridge a signal, because ngspice clears every input-output pair of a bridge's derivatives at every iteration. Together with the time-step changes of the oscillator these brought a run to about 1.0 s a microsecond at tt.

A run of the lock deck now takes about 14,000 time points and 3.7 iterations a point for each microsecond with the oscillator running. The remaining time is spent in ngspice's own loops, its OpenMP runtime (about a fifth, which `set num_threads=1` and OMP_NUM_THREADS do not remove) and the two d_cosim instances. The six runs of a corner took 127 s at tt, 138 s at ss and 171 s at ff, over the aim of 90 s.

With the oscillator's guard at 100 fs, a 12 µs lock run at ss took 35% fewer time points than the same run with 1 fs. The blocks runs with the sequence's settings from the model took 157, 149 and 152 s of CPU for the six runs at tt, ss and ff.
