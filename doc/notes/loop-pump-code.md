# Loop: the bench's pump code against the logic's

The logic sets the pump code from its pump table, indexed by the band code that the search ends on, and the model's bandwidth and peaking rows read the same table. The loop bench chose its code another way, as the code whose current put the linear loop's gain (Icp·R1·Kvco/N) nearest the nominal loop at the corner's own oscillator gain. Where the two rules differ, the bench judged a loop that the chip never runs. At ss the search ends on band 2, for which the table holds code 5, while the gain rule gave code 3 (position 2.88 in code steps), so the bench ran the pump at 21.7 µA where the chip runs 26.0 µA. The gain rule also needed a guard near its rounding edges, where the chosen band's own curve and the whole oscillator table could give different codes, and the bench then ran the whole table at that corner.

The bench now takes the band from the search and the code from the logic's table at that band, and the linear loop (settling length, model run) takes that code's current as the bias feeds it. The guard and the whole-table run are gone. A table that cannot be read, or a band outside it, fails the bench.

## Figures

Runs of `signoff sim signoff/kemfracsyn.toml loop --corner C` on the schematics, at ss before the change (commit 7fc7921) and after it (40b0967), at ff at 7fc7921 and at tt at 40b0967, while other simulations loaded the machine to between 5 and 16 on 8 cores. At ff (band 10) and tt (band 6) both rules give the same code, 6 and 5, and the gain rule's positions (5.85 at ff, 5.18 at tt) lie far enough from a rounding edge that the guard did not run the table, so every deck of the two forms is the same there and one run stands for both. In CI at earlier commits the code at ff sat near a rounding edge and the whole table ran there for 5.9 CPU minutes, but at 7fc7921 the oscillator's gain at ff reads 68.6 MHz/V, which puts it clear of the edge.

| Figure | ss before | ss after | ff | tt |
|---|---|---|---|---|
| pump code | 3 | 5 | 6 | 5 |
| loop_pump_ua | 21.72 | 26.02 | 40.97 | 31.12 |
| loop_slow_tau_us | 3.639 | 3.816 | 2.017 | 2.720 |
| settle_length_us | 14.56 | 15.27 | 10.59 | 12.24 |
| lock_error_ps | 0.109 | 0.246 | 0.492 | 0.121 |
| lock_drift_ppm | 0.463 | 0.029 | 0.252 | 0.162 |
| lock_wander_ps | 0.463 | 0.375 | 0.770 | 0.380 |
| count_errors, settle_count_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| model_error_pct | 6.82 | 8.25 | 2.13 | 8.56 |
| loop_correction_ps | 0.788 | 0.983 | 1.690 | 1.059 |
| linear loop's pull over the same cycles (ps) | 0.795 | 0.953 | 2.175 | 1.271 |
| power_mw | 12.98 | 13.00 | 20.18 | 16.13 |
| loop_free_offset_ppm | 349.0 | 349.5 | 430.3 | 436.2 |

The larger current at ss raises the transistor run's pull on the 100 ps start from 0.788 to 0.983 ps, still short of the loop_correction row's 1 ps, and the linear loop of the same corner gives 0.953 ps, so the miss belongs to the table's code for band 2 at ss. The slow time constant grows with the current, because the slow pole moves towards the filter's zero, so the settling run at ss is 4.9% longer.
