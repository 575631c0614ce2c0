# Noise: earlier or closer kicks moved the sensitivity's DC part

The kicked run starts its 20 kicks 16 ns after the oscillator's start, 3 ns apart, and the kicks' slots set most of its 94.8 ns. Shorter forms were run with the bias block's currents fed as ideal sources, at tt on the oscillator table of commit 7fc7921 and at ss on the table of commit e44f306:

| Corner | First kick | Spacing | Fit residual (% of rms) | Static DC ratio | jitter_ps |
|---|---|---|---|---|---|
| tt | 16 ns | 3.0 ns | 0.54 | 4.41 | 0.6601 |
| tt | 12 ns | 3.0 ns | 2.89 | 6.25 | 0.6712 |
| tt | 10 ns | 2.5 ns | 1.98 | 4.75 | 0.6517 |
| tt | 16 ns | 2.5 ns | 0.61 | 4.44 | 0.6550 |
| ss | 16 ns | 3.0 ns | 4.30 | 1.77 | 0.6461 |
| ss | 16 ns | 2.5 ns | 3.45 | 2.93 | 0.6598 |

The blocks runs of 7fc7921 read 0.53%, 4.43 and 0.6599 ps at tt, and 4.30%, 1.71 and 0.6454 ps at ss.

Before 16 ns the tank's amplitude and the varactor gates are still settling, and the drift polynomial no longer carries the waveform under the kicks, so the residual grows and the DC part moves by up to 40%. With the kicks 2.5 ns apart, the tail step comes 9.5 ns earlier, while the oscillator at ss still drifts, and the static DC part at ss rose by 70%, which moved jitter_ps by 0.014 ps for a saving of 10% of the run. The first kick therefore stays at 16 ns and the spacing at 3 ns.
