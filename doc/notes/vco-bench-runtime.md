# VCO bench: CPU time inside the blocks bench

The oscillator bench was the largest part of the blocks bench. Its start-up deck ran the oscillator for 1.1 us at the 7 ps step of the frequency runs, about 157,000 time points, to read one figure that no row uses. That is 42% of the bench's time points. The deck now runs from `make vco-startup` and not from the blocks bench, and its figures are in the note on the oscillator's settling after enable.

Each control level is one transient of 192.6 ns that holds every band code. The step of 7 ps gives 52 steps a cycle at 2.74 GHz, which is band 0 at the top of the window at ff, and a run cannot change its step from one band to the next. The run starts 25 ns before the first band, reads every band over 2.5 ns and steps to the next band 8.5 ns before its window, as the note on the table's window shows. Each run's operating point takes about 0.1 s, and the runs end 0.1 ns after their last window. The ideal source drives one level (level 2, where the filter's shift was the largest at every corner) over the first two bands, and the transient runs carry the bias block's currents from the operating point (see the note on the bias feed).

## Figures of the start-up deck's move

Time points and CPU time of each part after the change, schematic, from ngspice's own count for each run:

| Part | Time points | tt | ss | ff |
|---|---|---|---|---|
| six control levels | 6 x 32,265 | 212 s | 192 s | 273 s |
| two ideal-source runs | 2 x 9,912 | 23 s | 17 s | 31 s |
| varactor capacitance (ac) | | 0.05 s | 0.06 s | 0.05 s |
| start-up deck, moved to `make vco-startup` | about 157,000 | 138 s | 178 s | 192 s |

The bench now solves 213,000 time points a corner instead of 371,000 (43% fewer). On this shared machine the CPU time of identical runs moved by up to 50% with the load: the six levels at tt took 162 s in one run before the change and 212 s in this one, with 0.4% fewer points, and single levels at ff took 36 s to 54 s. So the time points are the firmer measure, and the saving in CPU time is close to the start-up deck's share.

One `signoff sim` of the whole blocks bench took 11.2 min of CPU at tt, 13.0 min at ss and 12.7 min at ff after the change (/usr/bin/time). In those runs the noise step's kicked transient (vcoisf) took about 77 s at tt, 101 s at ss and 72 s at ff, and its held-tank noise runs (vconoise) 11 s, 14 s and 14 s, read from the times of their files.

## Figures of the shorter windows and the static feed

The table now solves 171,251 time points a corner in place of 213,414, and each step costs 29% less without the bias block. In `signoff sim` runs of the blocks bench at commit e44f306, whose table deck and code are those of 30a9328, the deck took 174, 187 and 207 CPU seconds at tt, ss and ff, with the bias block's operating point, against 375, 401 and 470 s at commit 7fc7921 under a heavier load. One control level at tt, run side by side with the earlier deck, took 33.0 s against 54.2 s. The table's frequencies moved by at most 39, 43 and 28 ppm.
