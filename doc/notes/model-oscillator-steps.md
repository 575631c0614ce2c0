# Time steps around the oscillator's edges

The oscillator bounds each time step to end just past its next half-cycle crossing, so that a bridge sees every edge at once. With a 50 as guard, a step in the lock loop often ended a few hundredths of a femtosecond short of the crossing while vctrl was falling. The next step was then about 0.1 fs long, and ngspice needed about twenty steps to double back to its usual size after each such edge, which tripled the time points in gear. A guard of 1 fs removed these runs, and the edges move by no more than the guard.

A largest transient step equal to the oscillator's own bound (a quarter cycle) also added runs of small steps, about 14 points a cycle with the oscillator alone. The transient's limit is therefore set apart from the oscillator's (250 ps, for the co-simulation's sake), and the oscillator alone takes two points a cycle at `steps=2`.

Because no point lies between the crossings, a line drawn between samples of vcoclk places an edge a quarter cycle early. The lock measurement takes the first sample past each crossing instead.

At 2 steps a cycle the lock run at 2.46 GHz and tt (provisional registers, block figures of an earlier tt run of bench blocks) settled 16.66 µs after enable, and at 4 steps a cycle 16.81 µs, which took 45.7 s of CPU, about twice as long. Compared every 2 µs after gear's end, the corrected errors of the two runs agreed within 0.4 ps and their 1 µs frequency averages within 0.4 ppm. The 0.15 µs between the lock times is the time that the slow tail takes to cross 1 ppm with that difference, so the runs use 2 steps a cycle.
