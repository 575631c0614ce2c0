# Sequence settings from the lock model

The hold time, gear length, settling time, skip limit and slip mask were set from runs of the lock model (model/lockloop.cir with the logic's RTL), after the false oscillator edges of the first runs had been removed (see the note on the lock runs' oscillator edges). Each corner's runs took the block figures of one schematic run of bench blocks at that corner on this branch. The pump's mismatch was taken as the bench printed it, UP strong in normal mode and weak in gear:

| Corner | Normal mode | Gear | Detector reset | lf_hold_settle |
|---|---|---|---|---|
| tt | 0.13% | 1.41% | 489 ps | 298 ns |
| ss | 0.52% | 2.95% | 614 ps | 388 ns |
| ff | 0.24% | 1.11% | 394 ps | 197 ns |

The gear figure at ss is over the pump's own 2% row. The sweeps were run with `python3 -m model.locktime FOLDER --relock --hold 50 --gear N --settle S`, which runs the five cold starts and the relock as the blocks bench does, and a lock time is the one defined in model/locktime.py.

## Hold time

The hold time is the lf_hold_settle row's limit, 50 cycles (500 ns), 29% over the 388 ns measured at ss. It was 64 cycles, set from the first landing's 473 ns. Hold is applied twice before the pump starts, so this saves 0.28 µs.

## Gear length

Worst lock time of the six lockings after enable or after the new word, hold 50:

| Gear | Gear (µs) | tt | ss | ff |
|---|---|---|---|---|
| 40 | 6.40 | 16.06 µs | 2 of 6 not settled by 21.85 µs | |
| 48 | 7.68 | 17.46 µs | 2 of 6 not settled by 21.85 µs | 16.67 µs |
| 52 | 8.32 | | 19.62 µs | |
| 56 | 8.96 | 18.12 µs | 19.06 µs | 19.45 µs |
| 60 | 9.60 | | 19.61 µs | |

In gear the slow mode decays with (R1/3)·C1, 1.5 µs at ss, and in normal mode with R1·C1, 4.5 µs at ss. The frequency error carries across the change of mode, so the loop gains by staying in gear until the output is within a few ppm. At gear's end the lock point also moves, because the pump's mismatch across the detector's reset pulse changes with the mode. This step was 10 to 20 ps at tt and ff and 30 to 40 ps at ss, and the normal loop took 3 to 5 µs to settle it. With no mismatch in either mode, one run at ss (2.34 GHz, gear 56) locked 0.48 µs sooner.

At ff the loop had settled in gear by about 11.5 µs, so a longer gear only delays lock there, while at ss 48 was too short. 56 gives the lowest worst case over the three corners. Late in a run the corrected error wanders by 1 to 3 ps over a microsecond, which is 1 to 3 ppm in the 1 µs frequency average, so the last crossing of 1 ppm comes at a time that the run alone decides. This moves a target's lock time by up to 1.5 µs between neighbouring settings. The worst case at ff with gear 56 (19.45 µs, 2.412 GHz) comes from such a wander 4.5 µs after gear's end.

A boost of the pump current by 1.6 or 2 times for 1.6 to 3.6 µs after gear's end, put into the deck by hand at ss (2.404 GHz, gear 56), gave 17.57, 18.06 and 18.29 µs in three runs and no settling by the record's end in a fourth, against 19.06 µs without it. The boost's own end moved the lock point by about 2 ps, so it was not built.

## Settling time

Detection takes its base count and two windows of 128 cycles, 2.57 µs after the settling time. With gear 56 and a settling time of 26 (4.16 µs) the flag rises 20.53 µs after enable, after the 20 µs that the lock time row allows, so a run that meets that row cannot raise its flag early. A relock skips the 1 µs bias wait but waits for the word's transfer, and its flag rises 19.61 µs after the new word.

## Skip limit and slip mask

Runs locked at 2.34 GHz at ss (gear 56) with skip set and the skip limit raised stepped the word up by a share of the ratio at 22 µs and back at 32 µs. In lock before the step the divider edge lay between -0.47 and +0.64 ns of the reference edge.

| Step | Peak divider edge, up | Peak divider edge, back | Last beyond 1 ns, up | Last beyond 1 ns, back |
|---|---|---|---|---|
| 0.367% | +3.31 ns | -3.03 ns | 9.11 µs | 8.60 µs |
| 0.4% | +3.50 ns | -3.33 ns | 9.17 µs | 7.98 µs |
| 0.5% | +4.27 ns | -3.95 ns | 9.58 µs | 8.74 µs |

The count is captured on the falling refclk edge, 5 ns after the compared edges, and divclk follows the divider edge by about 0.6 ns. Keeping divclk at least 1 ns clear of the capture bounds a lagging divider edge at 3.4 ns. A leading edge meets the capture half a cycle earlier and has more room. A limit of 22 (0.086 of the ratio, 0.367% at 23.4) keeps the lagging peak at 3.31 ns. The slip mask covers the time until the divider edge is back within 1 ns after the step up, 9.11 µs, so 58 (9.28 µs) is set. None of these runs lost lock. The skip runs took 46 to 48 s of CPU each.

## Result

| Register | Before | From the model |
|---|---|---|
| hold time | 64 (640 ns) | 50 (500 ns) |
| gear length | 32 (5.12 µs) | 56 (8.96 µs) |
| settling time | 36 (5.76 µs) | 26 (4.16 µs) |
| skip limit | 24 (0.094 of the ratio) | 22 (0.086 of the ratio) |
| slip mask | 32 (5.12 µs) | 58 (9.28 µs) |

A sweep of one gear length at one corner (six lockings) took 121 to 153 s of CPU.

The blocks bench then ran at each corner with these reset values, and its figures are in the logic reference under Sequence settings. Its runs at tt differ from the sweep's run with the same settings by up to 1.57 µs for one target (2.34 GHz, 15.95 against 17.52 µs). The sweep reads the block figures as printed, to six digits, and the bench uses them unrounded, so a change of a few parts in a million in the loop moves a lock time by as much as the wander does. The worst case at ss lies 0.97 µs below the row's 20 µs, a margin of the same size.
