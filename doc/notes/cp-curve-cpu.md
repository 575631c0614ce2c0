# Cheaper curve runs move the gear points

The charge-against-phase deck takes about 155 s of CPU at tt, and cheaper forms of it were tried against a limit of 0.01 fC on every point of the curve. Each was run alone from the header and cells of the blocks run at commit 7fc7921 at tt, and compared with the present deck on the same inputs, which reproduced the blocks run's curve exactly.

| Change | Time points solved, normal and gear | Largest move of a normal point (fC) | Largest move of a gear point (fC) | Bends, normal and gear (fC) |
|---|---|---|---|---|
| none | 33,293 and 33,412 | | | 0.0490 and 0.6475 |
| one 12 ps lattice for both edges' grids | 31,187 and 31,290 | 0.022 | 0.10 | 0.0587 and 0.6786 |
| largest step 100 ps | 30,434 and 30,621 | 0.0045 | 0.025 | 0.0487 and 0.6339 |
| largest step 250 ps | 28,766 and 28,913 | 0.0045 | 0.023 | 0.0476 and 0.6429 |
| KLU in place of Sparse 1.3 | 33,323 and 33,420 | 0.0025 | 0.016 | 0.0496 and 0.6519 |

A cycle holds about 765 points of the record. About 390 lie within the nanosecond after the reference edge, where each forced point of the grid is a breakpoint that restarts the step at a tenth of the gap to the next, so that a 12 ps interval takes four steps. Where both edges' grids overlap, their points interleave and the density doubles. The pump is off for the rest of the cycle, and the 50 ps limit holds about 150 points there.

None of the changes is used. Every change moved a gear point by 0.016 fC or more, even KLU, whose solutions differ from Sparse's only by rounding and which took no less CPU. This is the bench's own resolution in gear, where a small change in where the steps fall moves the charge by that much. The normal points stayed within 0.005 fC at tt when only the largest step changed, but the normal mode alone with the 250 ps step moved its point at +0.85 ns by 0.018 fC at ss, and its bend from 0.0317 to 0.0407 fC. A cut of half the time would in any case need far more than the 14% of the time points that the largest step alone gave.
