# Sequence settings from the lock model

The gear length, settling time, skip limit and slip mask were set from runs of the lock model (model/lockloop.cir with the logic's RTL) at ss, the corner with the slowest loop. Every run took the block figures of one ss run of bench blocks (schematic), except the pump's mismatch in gear. The pump bench printed 0.54% in normal mode and 40.4% in gear, and the gear figure is being brought within the pump's own 2% row. The runs therefore kept 0.54% in normal mode and took 2% in gear, UP strong in normal mode and weak in gear, which gives the largest step at gear's end that the row allows. A second sweep took 2% in both modes. Auto-recalibration was off, so that a false loss of lock could not restart the search in the middle of a run. The runs lasted 28 µs from reset (22 µs before the step in the step runs), and a lock time is the one defined in model/locktime.py. They were started with `python3 -m model.locktime FOLDER --gear-mismatch 2 --no-recal --gear N --settle 36 --length 28e-6` (`--mismatch 2` for the second sweep).

## Gear length

Lock time after enable at ss, by gear length (units of 160 ns):

| Gear | Gear (µs) | 2.34 GHz | 2.40 GHz | 2.46 GHz | 2.40 GHz, 2% in both modes |
|---|---|---|---|---|---|
| 24 | 3.84 | | | | not settled by 27.9 µs |
| 32 | 5.12 | 20.84 µs | not settled by 27.9 µs | 15.92 µs | |
| 40 | 6.40 | 18.81 µs | not settled by 27.9 µs | 15.79 µs | 24.76 µs |
| 48 | 7.68 | 16.83 µs | 25.69 µs | 15.86 µs | 22.47 µs |
| 56 | 8.96 | 17.12 µs | 23.53 µs | 16.90 µs | 20.37 µs |
| 64 | 10.24 | 19.02 µs | 21.81 µs | 17.27 µs | 23.67 µs |
| 72 | 11.52 | | | | 21.98 µs |

The pump is enabled 5.12 µs after enable in every run. The targets either side of band 4's preset (2.3837 and 2.3933 GHz) are left out, because in almost every run the reference watchdog tripped in gear, in settling or after lock, and the search started again or the flag fell.

Gear acquires slowly at ss because the release leaves up to 0.7% of frequency error (half a band step of control at 64 MHz/V), and the loop slips about three reference cycles before it pulls in. At 2.40 GHz the corrected error is still about 350 ps from its final value 4 µs after the pump is enabled. Whatever is left when gear ends, together with the step that the pump's mismatch makes at gear's end, decays with the normal loop's slow time constant (about 3.8 µs at ss). At 1 ppm that tail must be below about 4 ps. A short gear hands a large tail to the slow loop, and a long gear spends time that the tail no longer needs.

The 2.40 GHz figures move by up to 3 µs between neighbouring gear lengths. Late in each run the corrected error wanders by 1 to 2 ps over a microsecond, as it did in the first loop's settling runs, which is about 1 ppm on the 1 µs average, so the last excursion past 1 ppm comes at a time that the run alone decides. 56 (8.96 µs) gives the lowest worst case over the two sweeps.

## Settling time

With settling time S, the flag rose 2.57 µs after gear's end plus S at every target, because detection takes its base count and two windows of 128 cycles. The slowest run with gear 56 settled 9.45 µs after gear ended, so S must be 6.88 µs or more. 50 (8.00 µs) leaves 1.1 µs of margin and puts the flag at 24.65 µs after enable at ss.

## Skip limit and slip mask

A run locked at 2.34 GHz with skip set and the skip limit at its largest stepped the word up by a share of the ratio at 22 µs and back at 32 µs (gear 56, 2% in both modes). In lock the divider edge lay between -0.47 and +0.64 ns of the reference edge.

| Step | Peak divider edge, up | Peak divider edge, back | Last beyond 1 ns, up | Last beyond 1 ns, back |
|---|---|---|---|---|
| 0.3% | 2.13 ns | 2.11 ns | 8.44 µs | 5.20 µs |
| 0.5% | 3.23 ns | 3.17 ns | 7.31 µs | 7.38 µs |

The count is captured on the falling refclk edge, 5 ns after the compared edges, and divclk follows the divider edge by about 0.6 ns. Keeping divclk at least 1 ns clear of the capture edge bounds the divider edge at 3.4 ns, which the 0.5% step meets. A limit of 29 (0.113 of the ratio, 0.48% at 23.4) is therefore set. The slip mask covers the time until the divider edge is back within 1 ns of the reference edge at that step, 7.38 µs, so 47 (7.52 µs) is set. Both step runs flagged a loss of lock after the step back, while the divider edge stayed more than 1 ns clear of the capture edge. In the 0.5% run every window of 128 reference cycles held exactly 128 divider edges, and the run's divclk and refclk edges, put through the watchdog's toggle and synchronizer by hand, give eight divclk edges without a change of the toggle at 39.46 µs, 10 ns before the flag fell. In lock divclk sits within about 1 ns of the refclk edge that flips the toggle, so a divclk cycle often holds two toggles or none, and eight such cycles in a row trip the watchdog on a running reference.

## Result

| Register | Provisional | From the model |
|---|---|---|
| gear length | 32 (5.12 µs) | 56 (8.96 µs) |
| settling time | 36 (5.76 µs) | 50 (8.00 µs) |
| skip limit | 24 (0.094 of the ratio) | 29 (0.113 of the ratio) |
| slip mask | 32 (5.12 µs) | 47 (7.52 µs) |

These settings do not fit bias, search, gear and settling in 16 µs at ss. With the pump within its row, the output settles 16.9 to 23.5 µs after enable at ss, and the lock time row stays unmet there. At tt (block figures of an earlier tt run of bench blocks, the same pump assumption, gear 56) the three targets settle 16.25 to 17.00 µs after enable. The targets at band 8's preset were again spoilt by the watchdog. The acquisition would be shortened by a finer preset of vctrl after the band search, so that gear starts with less frequency error, or by switching part of R3 with R1 in gear, which keeps the phase margin in gear. Neither has been simulated.

The gear sweeps took 3 to 3.3 CPU minutes a gear length (five runs of 28 µs), and the step runs 1 CPU minute each.
