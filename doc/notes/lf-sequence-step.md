# Filter sequence: 2 ns steps missed a settling and moved the lock times

The filter deck's hold sequence ran at steps of at most 1 ns, 9,357 time points for the 9.2 µs record, and took 26 to 43 s of CPU a corner. Longer steps were first run alone from the header and cells of the blocks runs at commit 7fc7921 at each corner.

| Largest step | Time points | lf_hold_settle_ns, tt / ss / ff | Largest move of any step's settling | lf_release_step_mv, ff |
|---|---|---|---|---|
| 0.5 ns | 18,534 | - / - / 197.451 | 1.0 ns (ff, vsearch to the high edge) | 0.579 |
| 1 ns | 9,357 | 298.533 / 388.045 / 197.412 | | 0.586 |
| 1.5 ns | 6,299 | 298.538 / 387.971 / 197.320 | 3.0 ns (ff, low edge to vref) | 0.579 |
| 2 ns | 4,773 | 298.499 / 387.913 / 197.258 | 22.3 ns (ff, low edge to vref) | 0.579 |

At 2 ns the settling from the low edge to vref at ff read 168.3 ns against 146.0 ns, and vctrl stood 2.0 mV from its final level 140 ns after the step where the 1 ns run had 1.2 mV, so the longer steps lost part of the waveform. The 2 ns steps also moved the lock times. The lock runs take the hold switch's resistance from lf_hold_settle_ns, and a blocks run at ss whose filter deck ran at 2 ns read 387.913 ns against 388.045 ns and lock_time_us 19.5595 µs against 18.3595 µs, because the lock time of the target 0.2% below band 3 rose from 18.07 to 19.56 µs. This is the wander that the note on the sequence settings describes, where a change of a few parts in a million in the loop moves the last crossing of 1 ppm by up to 1.5 µs.

The sequence now runs at 1.5 ns steps. Blocks runs with them gave these figures against the blocks runs of the unchanged decks, and every other figure read the same. The hold fault still reads 1000 ns at tt against the row's 500 ns.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| lf_hold_settle_ns | 298.533 | 298.538 | 388.045 | 387.971 | 197.412 | 197.320 |
| lf_release_step_mv | 0.474291 | 0.474242 | 0.40052 | 0.400559 | 0.585549 | 0.579251 |
| lf_gear_ohm | 217.359 | 217.359 | 321.659 | 321.659 | 156.718 | 156.718 |
| lock_time_us | 18.0195 | 18.0195 | 18.3595 | 18.3295 | 17.9695 | 17.9695 |
| relock_time_us | 16.0511 | 16.0611 | 17.7511 | 17.7411 | 15.5511 | 15.5511 |
| lock_flag_early | 0 | 0 | 0 | 0 | 0 | 0 |
| largest move of one locking (µs) | | 0.08 | | 0.04 | | 0.04 |
| time points of the sequence | 9,357 | 6,299 | 9,356 | 6,296 | 9,356 | 6,292 |
| filter CPU (s) | 42.1 | 29.9 | 26.5 | 30.0 | 30.5 | 19.2 |

The lock times still move by a few hundredths of a microsecond, and a change of the filter's figures of the size that 2 ns steps made can move them by more than a microsecond.
