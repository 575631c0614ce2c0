# Bandwidth and peaking at every band code

The bandwidth and peaking rows are judged by the linear loop model (model/loopgain.py) at every band code, with the pump table that the logic holds (rtl/pump_table.svh). The search ends on the band nearest above the target at vsearch, so a band locks its targets between the control voltage at which it reaches the next band's frequency at vsearch and vsearch itself. An end band reaches on to the output range's edge where the range needs it, and otherwise one band step, and both ends are cut at the matched window. Each band is judged at both ends and the middle of that range. The loop there takes Kvco from the oscillator bench at that control voltage, N from the band's frequency, the pump bench's current at the band's code, and R1 and R3 from the filter bench. C1, C2 and C3 are the architecture's values until the filter bench prints its own.

The bench prints `bandwidth_mhz` as the bandwidth with the least margin to the 0.28 to 0.56 MHz window, taken as a ratio to the nearer edge, and also `bandwidth_min_mhz`, `bandwidth_max_mhz`, the worst `peaking_db` and `phase_margin_deg`, and `gear_peaking_db` for the same loops in gear. The gear figure is not a row.

## Pump table

The table's generator (model/pumptable.py) first centres every band at tt. It takes the code whose simulated current puts Icp·R1·Kvco/N nearest the nominal 40 µA × 19.5 kΩ × 50 MHz/V / 24 at the middle of the band's capture range. Given runs at other corners, it then finds the least bandwidth margin over every corner, band and lock point. If that margin is below 1, each band takes instead the code whose least margin over the given corners is largest, because the logic holds one table for all corners. `make pump-table` runs the blocks bench at tt, ss and ff and writes the table.

Centred at tt, the table read 4 for bands 0 to 4, 5 for bands 5 to 11 and 6 for bands 12 to 15. It left ff outside the window, at 0.278 MHz at the top of band 4's range, because R1 is 16.8 kΩ there while the pump bench's current does not move. The committed table is the one of the largest least margin:

| Bands | 0 | 1 to 6 | 7 to 12 | 13 to 15 |
|---|---|---|---|---|
| Pump code | 4 | 5 | 6 | 7 |

## Results

The figures come from the model, fed by the block benches of `signoff sim signoff/kemfracsyn.toml blocks` at each corner on the schematics with wire loads. The run at tt printed the committed table's figures. The runs at ss and ff printed the centred table's, and the committed table's figures below were computed from the same runs' bench figures, which do not depend on the table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bandwidth_mhz (least margin) | 0.339 | 0.529 | 0.295 | 0.28 to 0.56 |
| bandwidth_min_mhz | 0.339 | 0.384 | 0.295 | |
| bandwidth_max_mhz | 0.442 | 0.529 | 0.389 | |
| peaking_db | 1.35 | 1.16 | 1.62 | 2 or less |
| phase_margin_deg | 62.0 | 58.8 | 63.4 | |
| gear_peaking_db | 1.59 | 1.89 | 1.83 | |
| Centred table, bandwidth_mhz | 0.322 | 0.498 | 0.278 (unmet) | |

The least margins are 1.21 at tt, 1.06 at ss and 1.05 at ff. Within one band's capture range Kvco falls by 14% at tt and 19% at ss from the bottom to vsearch, which is most of the span (-11% to +14%) that the architecture leaves for Kvco over process, temperature and the lock point.
