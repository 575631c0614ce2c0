# Noise: kicks started earlier misread the impulse sensitivity

The kicked run starts its 20 kicks 16 ns after the oscillator's start, and the kicks' slots set most of its length. Runs at tt, with the bias block's currents fed as ideal sources and the oscillator table of commit 7fc7921, gave the figures below. The blocks run of 7fc7921 itself read 0.53%, 4.43 and 0.6599 ps.

| First kick | Spacing | Fit residual (% of rms) | Static DC ratio | jitter_ps |
|---|---|---|---|---|
| 16 ns | 3.0 ns | 0.54 | 4.41 | 0.6601 |
| 12 ns | 3.0 ns | 2.89 | 6.25 | 0.6712 |
| 10 ns | 2.5 ns | 1.98 | 4.75 | 0.6517 |
| 16 ns | 2.5 ns | 0.61 | 4.44 | 0.6550 |

Before 16 ns the tank's amplitude and the varactor gates are still settling, and the drift polynomial no longer carries the waveform under the kicks, so the residual grows and the DC part of the sensitivity moves by up to 40%. The first kick stays at 16 ns. The kicks are now 2.5 ns apart, which leaves four or five crossings between the 1.5 ns recovery and the next kick, and the tail step stays 3 ns after the last kick, so the frequency ahead of it is still read over 1.5 ns. The run is 85.3 ns long in place of 94.8 ns.
