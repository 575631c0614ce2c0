# CPU time of the sign-off

`signoff run` runs each bench once at every corner that its rows name, and once more for each mismatch sample, as separate jobs on the cores that `-j` gives it (every core by default). A fault is planted in a copy of the project and reruns the bench of its row at every corner of that row. In the last CI run the specification's runs took 43 minutes and the three faults 11 minutes after them, so on 8 cores the wall time is `make test`, then the longest single run of a bench, then the longest fault. On a machine with 2 cores it is about half the CPU total, which must therefore stay under 150 minutes against CI's 120-minute limit.

Every figure below was read from `signoff sim signoff/kemfracsyn.toml BENCH --corner C -j 1` runs on the schematics under `/usr/bin/time -v`, with each ngspice child timed the same way. Other simulations shared the machine (a load of 5 to 7 on 8 cores), and identical decks took up to 40% more CPU under the heavier load. The VCO deck at tt, for example, took 179 s in one run and 224 s in another. Counts of runs and time points are therefore the firmer measure of a change, and the CPU figures are good to about a third.

## Before the changes

CPU minutes of each run of a bench, at commit e105f35:

| Bench | Runs in CI | tt | ss |
|---|---|---|---|
| blocks | tt, ss, ff | 11.6 | 14.9 |
| divider | tt, ss, ff | 4.8 | 6.8 |
| pfdcp | tt, ten samples at tt, ss, ff | 0.83 | 0.87 |
| lf | tt, ss, ff | 0.45 | 0.47 |
| logic | once | 0.47 | |
| loop | tt, ss, ff | not run here | |

The parts of the blocks bench, in CPU seconds of their ngspice runs:

| Part | tt | ss |
|---|---|---|
| oscillator: six control levels, two ideal-source runs, ac | 178.7 | 233.9 |
| converter | 1.6 | 2.3 |
| output buffer | 0.7 | 1.2 |
| detector | 15.3 | 25.5 |
| pump: 64 ramps | 18.1 | 27.0 |
| pump: lock ripple (detector-and-pump deck, four runs) | 42.1 | 62.3 |
| pump: charge against phase | 127.4 | 182.6 |
| filter | 28.0 | 35.9 |
| bias | 17.2 | 29.9 |
| noise budget: kicked oscillator | 71.3 | 107.7 |
| noise budget: oscillator held at 16 states | 9.4 | 10.7 |
| noise budget: pump, three targets | 3.7 | 3.9 |
| lock-time model: five runs, six lockings | 159.6 | 142.2 |
| Python and the sign-off command | 25 | 29 |
| whole bench | 698 | 895 |

The Python parts are small. The loop model at every band code takes 0.5 s and the spur model 12 s at tt. The lock runs' 2.34 GHz run, which goes on to relock at 2.46 GHz, is 44 µs long and took 59 s at tt, and each of the other four runs of 22 µs took 22 to 28 s. The faults added one blocks run at tt for the filter fault (11.6 min), three filter runs for the hold fault and one logic run.

## Changes

### Loop-gain bench

The filter fault (C1 at a quarter) fails the peaking row, which before needed the whole blocks bench. The loop-gain bench (`python3 -m bench.blocks --loop-gain`) runs the oscillator, pump, filter and bias benches and the loop model at every band code, and prints the same `peaking_db`. The peaking_typical row now reads `loopgain.peaking_db` at tt, and the fault reruns this bench alone.

At tt the bench gave 1.59187 dB, as did the blocks bench of the same commit. With the fault planted it gave 5.95678 dB against the row's 2 dB. The two runs took 5.6 and 4.7 CPU minutes under a load of about 7. From the parts of the blocks run at tt above, the same four benches come to about 3.8 minutes.

### Subsets of the blocks bench

A subset of the blocks bench (the loop bench's oscillator, pump and filter, and the loop-gain bench) feeds another model, which reads neither the pump's charge against phase, its lock ripple, nor the oscillator's ideal-source runs. A subset now leaves all three out, which saves two of the oscillator's eight transient runs (about 21 s at tt) and the lock ripple's detector-and-pump deck (42 s at tt). The reference spur, which needs the ripple, is computed only in the whole blocks bench. The loop bench's `python3 -m bench.loop` took this saving at every corner, and its block part has since been cut further (Block parts of the loop and loop-gain benches).

### Filter rows

The blocks bench already ran the filter deck at every corner, and the lf bench ran it again. The lf_hold_settle, lf_gear_resistance and lf_release_step rows now read the blocks bench's figures, which come from the same deck and the same cells (298.533 ns, 217.359 ohm and 0.474291 mV at tt from both benches). The lf bench remains for the planted hold fault, with the row lf_hold_typical at tt alone. With the fault planted, the lf bench read 1000 ns at tt, a settling that had not finished by the next step, against the row's 500 ns.

### Detector-and-pump lock point

The static phase error's deck found the offset of zero net charge with two probe runs and two secant steps, each step a run. The second step is now computed from the last two runs and not run, because the offset at the pins moves one for one with the source's offset. The deck runs in the pfdcp bench at every corner and sample, and in the blocks bench for the lock ripple. The figures of the two forms:

| Run | Four runs | Three runs |
|---|---|---|
| tt | 2.26 ps | 2.265 ps |
| ss | 11.69 ps | 11.692 ps |
| worst of ten samples at tt (sample 6) | 24.12 ps | 24.119 ps |

Every sample read within 0.02 ps of its four-run figure. A first form that took its last step along the line of the two probe runs read sample 6 at 23.55 ps, because the charge is steeper near the lock point than over the probes' 20 ps, and it was dropped. The ten samples took 668.6 CPU seconds in the four-run form and 477.6 s in the first three-run form, two at a time.

## After the changes

The blocks bench at tt read every figure as before, apart from the lock runs' CPU time and two others. The lock ripple's last run now sits 0.5 ps from where the fourth run sat, and cp_ripple_uv read 0.1633 µV against 0.1739 µV, which moves reference_spur_dbc from -145.19 to -145.73 dBc against the row's -45. This run took 15.1 CPU minutes under a load of about 7, with every part 25 to 80% slower than in the run before the changes, so its CPU time says nothing about the change. Its pump lock deck solved 15,047 time points against 20,051.

CPU minutes of each run of a bench after the changes. The blocks and loop-gain figures are taken from the parts of the runs before the changes, so that the load is the same, and the pfdcp figures were measured after them:

| Bench | Runs in CI | tt | ss |
|---|---|---|---|
| blocks | tt, ss, ff | 11.5 | 14.7 |
| loopgain | tt, and tt for the filter fault | 3.8 | |
| divider | tt, ss, ff | 4.8 | 6.8 |
| pfdcp | tt, ten samples at tt, ss, ff | 0.62 | 0.86 |
| lf | tt, and tt for the hold fault | 0.45 | |
| logic | once, and once for its fault | 0.47 | |

The loop bench's oscillator deck solves 193,591 time points in place of 213,415, and its pump bench runs 64 ramps without the four runs of the lock deck.

## CI estimate

The ff corner was not run here and is taken at the ss figure. The loop bench is taken at 20 CPU minutes a corner before the changes, and 1.05 minutes less after them. `make test` from a clean build took 3.1 CPU minutes.

| Part | Before | After |
|---|---|---|
| blocks, three corners | 41.4 | 40.9 |
| loopgain at tt | | 3.8 |
| divider, three corners | 18.4 | 18.4 |
| pfdcp, thirteen runs | 10.9 | 8.5 |
| lf | 1.4 | 0.45 |
| logic | 0.47 | 0.47 |
| loop, three corners | 60.0 | 56.9 |
| filter fault | 11.6 | 3.8 |
| hold fault | 1.4 | 0.45 |
| logic fault | 0.47 | 0.47 |
| make test | 3.1 | 3.1 |
| total | 149.1 | 137.2 |

With the loop bench at its last 37 minutes a corner the totals are 200 and 188. On 8 cores the faults now end with the loop-gain run of 4 to 6 minutes in place of a blocks run of 12 to 15, and the specification's runs end with the slowest corner of the loop bench, or of the blocks bench (15 minutes at ss) once the loop bench is faster than that.

## Block parts of the loop and loop-gain benches

### Loop bench

The loop bench's runs read only the filter's values, the pump's reference current from the bias, the preset band with its control voltage and gain, the varactors' capacitance on vctrl and the pump's current at the code chosen from that gain. Its block part now runs only these:

| Part | Before | After |
|---|---|---|
| oscillator | six control levels of every band, 193,590 time points | every band at vsearch (32,265 points), then the chosen band alone at the six levels for 30 ns each (6 x 4,321 points) |
| pump | 64 ramps and three operating points | the chosen code's two ramps with gear off, and the operating points |
| filter | dc and ac points, then the 9.2 µs hold sequence | dc and ac points |
| bias | 37 µs of start-ups and presets, 37,108 points | the first 6 µs, 6,048 points, which hold the pump reference read at 5.9 µs |

The preset band is the one with the lowest frequency at vsearch that still reaches the target, as in the table's preset, but the frequencies are read from the run at vsearch in place of the table's interpolation. The control voltage and gain are then read from the chosen band's own six points with the same interpolant as the table. The filter values, the pump reference, the pump current at the code and vctrl_cap_ff are identical to those of the whole benches.

The single-band runs read the oscillator 25 ns after its start, as the table reads band 0, while the table reads the other bands up to 200 ns after the start. The oscillator is still drifting then. Band 6 alone at level 3 at tt read 2.424984 GHz at 25 ns, 2.425431 GHz at 77 ns and 2.425466 GHz at 120 ns, against the table's 2.425125 GHz at 77 ns after four band steps. The settings therefore move:

| Corner | Band | Pump code position, table | Pump code position, single band | vstart (V), table | vstart (V), single band | Kvco (MHz/V), table | Kvco (MHz/V), single band |
|---|---|---|---|---|---|---|---|
| tt | 6 | 5.358 | 5.366 | 1.09157 | 1.09516 | 61.705 | 61.663 |
| ss | 2 | 3.065 | 3.037 | 1.02873 | 1.02354 | 66.375 | 66.544 |
| ff | 11 | 7.515 | 7.493 | 1.19079 | 1.20236 | 58.801 | 58.922 |

The code position is the pump current that the loop gain asks for, in code steps, and the code is its nearest whole number. At ff the single band's gain would move the code from 8 to 7. The gain of the single band's curve stood up to 0.25% from the table's at these corners, so a gain that puts the code within 0.5% of a rounding edge now runs the whole oscillator table as before, and the band, vstart and Kvco are then the table's. At tt and ss the band and the code are unchanged. The settling and model runs take vstart as their own lock point and Kvco as their gain. The new vstart sets the transistor run's oscillator about 90 ppm faster at tt and 140 ppm slower at ss, in both cases towards the locked frequency from the 769 ppm below it (tt) and 764 ppm above it (ss) at which that run started (kemfracsyn, Results). The loop bench itself was not run here, so its figures with these settings are not measured. The loop bench has since taken its pump code from the logic's pump table, which needs no oscillator gain, and the whole-table run is gone (see the note on the loop bench's pump code).

CPU seconds of the block part. The tt columns were measured side by side under a load of about 5. The ss and ff columns before the change are the same decks' parts of the whole blocks runs below, with the oscillator at its six levels' share of its time points (0.907).

| Part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| oscillator | 266.1 | 87.5 | 249.9 | 76.9 | 298.6 | 335.7 |
| pump | 33.6 | 3.7 | 32.9 | 2.7 | 39.5 | 1.9 |
| filter | 43.3 | 7.2 | 42.1 | 6.8 | 48.2 | 5.5 |
| bias | 30.5 | 5.9 | 31.3 | 6.3 | 25.3 | 7.0 |
| Python | 3.4 | 2.3 | | 2.2 | | 2.4 |
| whole block part | 377.0 | 106.8 | about 359 | 95.0 | about 415 | 352.7 |

After the change the oscillator takes 47.9, 43.5 and 31.6 s at vsearch and 39.6, 33.4 and 34.3 s for the chosen band at tt, ss and ff, and at ff the whole table adds 269.9 s. The ff run gave the table's band, vstart, Kvco and code 8. The tt run was made at commit bf2e7ad, and the ss and ff runs at 9966a3f and ac382d9 (load of 5 to 7), which run the same decks.

### Loop-gain bench

The loop-gain bench needs the whole oscillator table, but only the pump's currents with gear off, the filter's values and the pump reference. It now runs the pump's 32 ramps with gear off, the filter's dc and ac points alone and the first 6 µs of the bias deck. Both forms were run at tt side by side under a load of about 5, and every one of the 45 figures that both print read the same, peaking_db 1.59187 dB among them.

| Part | Before (s) | After (s) |
|---|---|---|
| oscillator | 246.9 | 253.9 |
| pump | 23.5 | 11.9 |
| filter | 29.8 | 5.7 |
| bias | 26.7 | 3.8 |
| whole bench, with Python and the sign-off command | 332.7 | 280.5 |

The oscillator's six levels are now nine tenths of this bench.

### CPU time in each deck's log

Every ngspice log now ends with `ngspice cpu seconds:`, the CPU time of that process alone, read with wait4 when the process is reaped. The lock runs start two decks at once from threads of one process, so a count of all the process's children over one deck's run would give that deck part of the other's time.

## Blocks and divider benches at commit 9966a3f

These runs read every ngspice deck's own CPU time from its log. They were made under a load of 5 to 7 on the 8 cores, in a copy of the project whose lock model ran its decks one at a time in place of two. The blocks run at tt read all 152 figures exactly as the run at b777d16 did, apart from lock_cpu_s. The run at b777d16 compiled the lock model's libraries on its way, about 70 CPU seconds that `make test` spends in CI, and that time is left out below.

CPU seconds of the blocks bench's parts:

| Part | tt, b777d16 | tt | ss | ff |
|---|---|---|---|---|
| oscillator: six control levels, two ideal-source runs, ac | 298.8 | 281.4 | 275.5 | 329.2 |
| converter | 3.4 | 2.6 | 2.8 | 3.0 |
| output buffer | 0.7 | 1.5 | 1.4 | 1.5 |
| detector | 23.8 | 31.1 | 26.5 | 32.9 |
| pump: 64 ramps | 32.4 | 34.5 | 32.9 | 39.5 |
| pump: lock ripple | 52.7 | 54.8 | 54.9 | 59.5 |
| pump: charge against phase | 191.9 | 211.6 | 211.9 | 222.4 |
| filter | 42.5 | 44.9 | 42.1 | 48.2 |
| bias | 29.0 | 28.4 | 31.3 | 25.3 |
| noise budget: kicked oscillator | 79.2 | 105.0 | 112.4 | 120.9 |
| noise budget: oscillator held at 16 states | 9.3 | 12.6 | 12.4 | 15.3 |
| noise budget: pump, three targets | 4.0 | 3.4 | 3.7 | 3.6 |
| lock-time model: five runs, six lockings | 158.8 | 179.9 | 175.9 | 167.4 |
| Python and the sign-off command | about 27 | 30.4 | 30.8 | 32.5 |
| whole bench (minutes) | about 15.9 | 17.0 | 16.9 | 18.4 |

The same parts took 11.6 minutes at tt at e105f35, so the load now adds about 40% to the whole. The divider bench took 6.9, 8.0 and 7.9 CPU minutes at tt, ss and ff (tt at b777d16), of which the two walks were 218.5 and 192.9 s at tt, 234.5 and 242.4 s at ss and 221.1 and 248.8 s at ff. Every divider figure at tt read as before.

Against the CI estimate above, this round takes about 4.5 CPU minutes from the loop bench's block part at tt and at ss and about 1 at ff, and 0.9 minutes from each of the two loop-gain runs (the row at tt and the filter fault), at this load. Scaled to the load of the estimate (about 0.7 of these figures), that is about 8 minutes less in all.

## Divider bench at commit 6d955dd

The divider's two walks now take 10 steps a clock period in place of 50, with reltol=1e-2, abstol=1e-10, vntol=1e-4 and device bypass, and the deck saves only the six vectors that the bench reads. Each walk still passes once through every ordered pair of moduli from 20 to 28. The runs were made one corner at a time under a load of 8 to 12 on the 8 cores, before at commit ff93b08 (the earlier deck, printing `rusage all`) and after at 6d955dd, on the schematic.

| Corner | Walks' ngspice CPU s, before | Walks' ngspice CPU s, after | Time points, before | Time points, after | Iterations, before | Iterations, after | Whole run, after (CPU s) |
|---|---|---|---|---|---|---|---|
| tt | 389.3 | 87.1 | 202,533 | 41,068 | 719,883 | 222,123 | 89.2 |
| ss | 347.3 | 65.1 | 202,533 | 40,996 | 673,303 | 185,416 | 66.8 |
| ff | 468.4 | 110.7 | 203,238 | 41,265 | 770,596 | 276,426 | 112.5 |

No walk miscounted a cycle, and divclk_delay_periods read 1.41290, 1.55142 and 1.30274 at tt, ss and ff against 1.40846, 1.54446 and 1.30414 before. The three corners now take about 4.5 CPU minutes against about 20 before at this load. The note on the divider bench's CPU time (Divider bench: CPU time) gives each walk's figures, the steps and tolerances that were tried and a planted late swallow release that the walk still catches at 10 steps.

## Loop bench at the logic's pump code

The loop bench now runs the pump at the code that the logic's pump table holds for the band that the search ends on (see the note on the loop bench's pump code). This changes the code at ss alone, from 3 to 5, and lengthens the settling run there from 14.56 to 15.27 µs. At tt and ff both rules give the same band and code, so one run stands for both forms. CPU seconds of each part, summed from the `ngspice cpu seconds:` lines of the bench's logs, with the settling run's start with the pump off counted in the settling run:

| Part | ss, 7fc7921 | ss, 40b0967 | ff, 7fc7921 | tt, 40b0967 |
|---|---|---|---|---|
| block part | 117.0 | 121.4 | 162.9 | 119.8 |
| settling run | 1368.0 | 1441.9 | 1031.2 | 1074.6 |
| transistor run | 397.0 | 370.4 | 463.5 | 417.1 |
| model run | 53.8 | 64.7 | 38.6 | 68.1 |
| whole bench | 1935.7 | 1998.4 | 1696.2 | 1679.6 |
| whole bench (minutes) | 32.3 | 33.3 | 28.3 | 28.0 |
| settling run's accepted points | 251,344 | 263,509 | 193,243 | 215,199 |

The runs were made one corner at a time, with LOOP_JOBS at 2 and 1, under a load of about 10 (ss before), 12 to 16 (ss after and ff) and 5 to 8 (tt) on the 8 cores. The settling run's accepted points grow with its length at ss (4.8% against 4.9%), so the change costs that corner about a minute of CPU. The ff run did not run the whole oscillator table, because at 7fc7921 its code already lay clear of the rounding edge, so removing that run saves nothing at this commit. The three corners come to about 90 CPU minutes against 34.1, 36.3 and 34.5 at tt, ss and ff in the CI run that the pending list's CI budget entry records, with the settling run still 60 to 72% of each corner. The search for a cheaper settling run a reference cycle found nothing that keeps the error within 0.5 ps of a run at reltol=1e-4, which the deck as it stands already misses by a little (0.75 ps at tt and 0.61 ps at ss over 2 µs, see the note on the settling run's CPU time).

## Oscillator decks at commit 69f4476

The oscillator table now reads each band over 2.5 ns, 8.5 ns after its band step, and drives the ideal source at level 2 alone over the first two bands (see the note on the table's window). Its transient runs and the kicked oscillator of the noise budget carry the bias block's currents from the operating point in place of the block, and the held-tank noise runs set each state with alter in place of a reparse. The loop bench's search run at vsearch takes the same schedule and feed, while its single-band runs keep the block and the 5 ns window, so its band, pump code, vstart and Kvco read as before to 1e-10 at tt, ss and ff (band 6, code 5, 1.08297 V at tt).

Time points of each deck, the same at every corner because the step limit sets them:

| Deck | Before | After |
|---|---|---|
| table, six control levels | 6 x 32,265 (225.1 ns each) | 6 x 27,618 (192.6 ns each) |
| table, ideal-source runs | 2 x 9,912 (69.1 ns each) | 1 x 5,543 (38.6 ns) |
| kicked oscillator | 45,696 (94.8 ns) | 45,696 (94.8 ns) |

One control level at tt took 3.17 Newton iterations a time point in both forms, and the kicked oscillator 2.97. A step costs 29% less without the bias block, so that control level, run side by side with the deck of commit 7fc7921, took 33.0 s against 54.2 s.

CPU seconds from the logs' `ngspice cpu seconds:` lines of `signoff sim signoff/kemfracsyn.toml blocks` runs. The before columns are runs at 7fc7921 and the after columns runs at 69f4476. Other runs shared the machine at a load of 6 to 12 on the 8 cores:

| Deck | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| table (vco), with the bias operating point | 375.2 | 185.1 | 401.3 | 176.2 | 469.6 | 196.8 |
| kicked oscillator (vcoisf), with the bias operating point | 79.3 | 45.5 | 102.5 | 48.9 | 79.4 | 50.7 |
| held tank at 16 states (vconoise) | 10.0 | 6.9 | 12.4 | 7.3 | 13.3 | 8.5 |
| all three | 464.5 | 237.5 | 516.1 | 232.4 | 562.3 | 256.0 |

The logs give 51%, 45% and 46% of the earlier CPU time, and the load moves these figures by up to a third. At equal load the table takes about 57% of its earlier time, from its time points and the side-by-side cost of a step, and the kicked oscillator took 41.4 s against 66.6 s side by side at tt (62%), so the three decks take about 58%. The start, the settling after each band step and the kicks' timing, which hold the rest, cannot shrink without moving the figures (see the notes on the table's window and on the kicks' start).

Figures of the same blocks runs, before and after:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| largest change of a table frequency | | 39 ppm | | 43 ppm | | 28 ppm |
| kvco_min_mhz_per_v | 62.4293 | 62.3581 | 66.1313 | 66.0692 | 51.7952 | 51.8462 |
| kvco_max_mhz_per_v | 64.284 | 64.2426 | 69.7403 | 69.74 | 67.0643 | 67.0957 |
| bandwidth_mhz | 0.351996 | 0.351828 | 0.287088 | 0.287633 | 0.461841 | 0.461745 |
| peaking_db | 1.58416 | 1.58449 | 1.54843 | 1.54838 | 1.79806 | 1.79633 |
| vco_ripple_mv | 6.27935 | 6.28419 | 3.69967 | 3.70599 | 9.40332 | 9.40729 |
| vco_ripple_shift_ppm | 49.394 | 46.513 | 25.8047 | 24.0486 | 66.1935 | 66.1204 |
| jitter_ps | 0.659912 | 0.660409 | 0.645439 | 0.646064 | 0.911743 | 0.915089 |

The Kvco at the 2.40 GHz lock point of ff, which is neither the lowest nor the highest, moved by 0.59% (55.86 to 55.54 MHz/V), because band 12's six points moved by 4 to 27 ppm. The lock-time model's worst lock time moved at ss from 18.36 to 17.83 µs, and its lock times below and above the preset by up to 1.1 µs at tt and ss, as its late wander decides them (see the note on the sequence settings). Every row of the blocks bench met or missed as before.

## What was kept

The oscillator's 7 ps step gives 52 steps a cycle at the highest frequency of ff, and trap shifts an LC oscillator's frequency by about (ωh)²/12, so fewer steps would move every frequency figure by about 100 ppm. Each control level needs its 25 ns start and 8.5 ns after each band step, as the note on the oscillator table's window shows. The lock runs must reach 22 µs, because the flag rises 20.53 µs after enable and a lock time is resolved only 2 µs before the record ends, so a shorter run would read the 18.8 µs lock at ss as unsettled. The pump's charge-against-phase deck takes about 765 time points a cycle, set by the pump's own edges and not by its 50 ps step limit. The divider's two walks are one pass each through every ordered pair of moduli, which no order of the moduli can shorten.

The blocks bench stays above its aim of 8 CPU minutes a corner, and the divider bench is now under its aim of 3. In the blocks bench no deck runs twice with the same inputs, every record ends within about 2% of the last time point that a figure reads, and the steps before each figure's window carry the state that the window measures (the oscillator's start and band settling, the pump's settling cycles, the bias's start-ups). The deck with the most breakpoints, the pump's charge against phase, needs its forced grid for the charge. What is left could be cut only by moving figures, with fewer steps a cycle, shorter settling or shorter lock runs, each against a reason above. The Python parts take about half a minute of a run at tt, of which the spur model's cycle-by-cycle loop over 270,000 reference cycles is about 12 s, and were left as they are.

The divider's two walks solve about 20,500 time points each at 4.4 to 7.1 Newton iterations a point, most of the time in the chain's devices. Their records run 17 clock periods past the last divider edge that they count (48 spare periods against a latency of 31), under 1% of a walk. Going from 15 to 10 steps a period cut the iterations by only 13 to 23%, because each edge still takes about as many iterations, so fewer steps would save little.

## Pump curve, lock runs and filter sequence at commit 7fc7921

The charge-against-phase deck, the lock runs, the pump's lock deck and the filter's hold sequence were measured in blocks runs at commit 7fc7921, under a load of 4 to 12 on the 8 cores. The same decks took up to a third more or less CPU from one run to the next with the same time points, so the points are the firmer measure. The ss column comes from a run of the same decks made later, because the first ss run took its filter deck from a trial of 2 ns steps.

| Part | tt | ss | ff |
|---|---|---|---|
| pump: charge against phase (s) | 153.3 | 164.4 | 156.0 |
| its points in the record, normal and gear | 32,114 and 32,254 | 32,080 and 32,217 | 32,192 and 32,361 |
| pump: lock ripple (s) | 48.3 | 39.0 | 37.9 |
| filter (s) | 42.1 | 26.5 | 30.5 |
| filter sequence, time points solved | 9,357 | 9,356 | 9,356 |
| lock-time model, six lockings (s) | 168.4 | 144.6 | 134.8 |
| lock-time model, points in the records | 1,622,159 | 1,628,965 | 1,620,635 |

The filter sequence now runs at 1.5 ns steps, a third fewer points, which saves about 12 s a run in the three blocks runs and the two filter runs of CI, about a CPU minute in all. The note on the filter sequence's steps gives its figures before and after, the lock figures among them, because the lock runs read the hold settling.

Nothing else was changed, because every cheaper form that was tried moved a figure further than a cheaper measurement may, which was taken as 0.01 fC on a point of the curve and 0.3 µs on a lock time. The curve's gear points move by 0.016 fC or more whenever the steps do, as the note on cheaper curve runs sets out. The lock runs are as short as the flag and the 2 µs margin allow, repeat no start, and spend their points on the loop deck's breakpoints (the note on the lock runs' CPU time). The pump's lock deck was left alone, because the static phase error that its rows hold comes from the same runs and its blocks run needs the lock point that they find. The curve and filter decks now print ngspice's Newton iterations and time points in their logs.
