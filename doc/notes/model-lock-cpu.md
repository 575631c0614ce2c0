# CPU time of the lock runs

The first lock deck took about 2.8 s of CPU for each microsecond of loop time, against a budget of about 0.7 s for six runs of 22 µs a corner. Profiling with perf showed three quarters of the time in ngspice's evaluation of behavioural-source expressions, and the OSDI oscillator under 1%. ngspice evaluates every B source, with one derivative expression for each node that it reads, at every Newton iteration. The pump was one expression of seven nodes with a table of 16 currents.

The pump was split into a table of one node (the code's current) and a product of five nodes. Enable and gear now gate the detector's outputs with XSPICE gates before the bridges, the hold, gear and preset switches are S elements, and the bias lag was dropped, because the sequence waits 1 µs for a start-up that the bias bench holds within that. Multi-bit bridges were split into one bridge a signal, because ngspice clears every input-output pair of a bridge's derivatives at every iteration. Together with the time-step changes of the oscillator these brought a run to about 1.0 s a microsecond at tt.

A run of the lock deck now takes about 14,000 time points and 3.7 iterations a point for each microsecond with the oscillator running. The remaining time is spent in ngspice's own loops, its OpenMP runtime (about a fifth, which `set num_threads=1` and OMP_NUM_THREADS do not remove) and the two d_cosim instances. The six runs of a corner took 127 s at tt, 138 s at ss and 171 s at ff, over the aim of 90 s.

With the oscillator's guard at 100 fs, a 12 µs lock run at ss took 35% fewer time points than the same run with 1 fs. The blocks runs with the sequence's settings from the model took 157, 149 and 152 s of CPU for the six runs at tt, ss and ff.

## Where a run's time goes

The blocks runs at commit 7fc7921 took 168.4, 144.6 and 134.8 s for the six lockings at tt, ss and ff, about 1.62 million points in the records at each corner. The 22 µs run at 2.40 GHz and tt kept 295,627 points in its record: about 6,000 in the first microsecond with the oscillator stopped, 10,000 a microsecond during the search and 12,000 to 17,000 a microsecond from gear on. In lock a reference cycle holds about 158 points. The oscillator's two steps a cycle give 48 of them, and the rest come in clusters at the reference's corners, the divider's edges through the probe bridge and the detector, and the pump's four 20 ps ramps, because every breakpoint restarts the step at a tenth of the gap to the next one and the step then takes five to seven doublings to reach the oscillator's bound again. A profile with perf put 73% of the time in ngspice itself, 8% in the XSPICE digital models, 6% in libgomp, 5% in the kernel and under 1% in the co-simulated libraries and the oscillator's OSDI model.

The runs were left as they are. The lock flag rises 20.53 µs after bias_en, which itself rises at 0.14 µs, and a lock time is resolved only 2 µs before the record ends, so a cold start needs close to its 22 µs to show the flag and to resolve a lock near the row's 20 µs. The tt records of 2.34, 2.40 and 2.46 GHz, cut at 18 to 21 µs, gave the same lock times wherever the cut left the 2 µs margin, so a run that stopped once its own lock time was resolved would keep the figures. It would save about a tenth of the 132 µs at tt, because the relock run must still reach its new word at 22 µs, and it would lose the flag of every run that stopped before 20.67 µs. It would also need a simulation that goes on from where it stopped, or a second and longer run of each target not yet settled, which costs more than it saves. No run repeats another's start: the five cold starts take five different words from reset, and the relock goes on from the first. Fewer points a cycle would need fewer breakpoints from the loop deck's bridges and sources. The lock model run from the blocks run's printed figures (`python3 -m model.locktime FOLDER --relock`) gave every lock time within 0.01 µs of the blocks bench's own at tt and took 165.7 s.
