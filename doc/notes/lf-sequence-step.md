# Filter sequence: longer steps moved the lock times

The filter deck's hold sequence runs at steps of at most 1 ns, 9,357 time points for the 9.2 µs record, and takes 30 to 43 s of CPU a corner. Longer steps were tried, each run alone from the header and cells of the blocks run at commit 7fc7921 at its corner.

| Largest step | Time points | lf_hold_settle_ns, tt / ss / ff | Largest move of any step's settling | lf_release_step_mv, ff |
|---|---|---|---|---|
| 0.5 ns | 18,534 | - / - / 197.451 | 1.0 ns (ff, vsearch to the high edge) | 0.579 |
| 1 ns | 9,357 | 298.533 / 388.045 / 197.412 | | 0.586 |
| 1.5 ns | 6,299 | 298.538 / 387.971 / 197.320 | 3.0 ns (ff, low edge to vref) | 0.579 |
| 2 ns | 4,773 | 298.499 / 387.913 / 197.258 | 22.3 ns (ff, low edge to vref) | 0.579 |

At 2 ns the settling from the low edge to vref at ff read 168.3 ns against 146.0 ns, and vctrl stood 2.0 mV from its final level 140 ns after the step where the 1 ns run had 1.2 mV, so the longer steps lost part of the waveform. The 1.5 ns steps kept every filter figure within its tolerance, and lf_gear_ohm, which comes from the dc points, did not move.

They moved the lock times instead. The lock runs take the hold switch's resistance from lf_hold_settle_ns, and the blocks runs at ss with the deck at 2 ns and at 1.5 ns read 387.913 and 387.971 ns, 0.015% apart. lock_time_us read 19.5595 µs (band 3 less 0.2%) and 18.3295 µs (band 3 plus 0.2%), because the slowest target's lock time fell from 19.56 to 18.06 µs. At tt the move of 0.005 ns shifted three lock times and the relock by 0.01 µs and one lock time by 0.08 µs. This is the wander that the note on the sequence settings describes, where a change of a few parts in a million in the loop moves the last crossing of 1 ppm by up to 1.5 µs. The sequence therefore stays at 1 ns steps, and the deck with them read every filter figure at tt exactly as the blocks run did.
