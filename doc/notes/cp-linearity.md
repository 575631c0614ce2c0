# Charge against phase of the detector and pump

The detector and pump must deliver a net charge per reference cycle that is a straight line of the divider's lateness from -0.85 to +0.85 ns, in normal mode and in gear, because the modulator moves the divider edge over that span in lock. The design holds the detector's reset overlap open until every steering switch of the pump has settled, so that each pulse ends on a settled current, and it matches the switching charge of the up and down pairs. The rows are cp_linearity and cp_gear_linearity, each 0.1 fC, which is 3 ps at the pump's 31 uA of code 5.

Normal mode meets its row at tt, ss and ff. Gear does not, and after three attempts at its cause it is listed as out of reach, at 0.65 fC at tt and 1.50 fC at ss.

## Curve bench

The pump bench runs bench/cpcurve.cir: detector and pump, reference through 50 ohm, divider edge through 200 ohm, out held at vdd/2 through 50 ohm and 6 pF, pump code 5. The divider edge takes one lateness a cycle from the list -0.85, -0.4, -0.2, -0.1, -0.05, 0, 0.05, 0.1, 0.2, 0.4, 0.85, 1.5 and -1.5 ns, and the charge of the last cycle of each point is written to cp_curve.csv in the pump bench's folder. The bend is the largest distance from the least-squares line over ±0.85 ns.

### Settling

The first point is held for a number of settling cycles, and each later point for a few cycles. Runs that held -0.85 ns for 24 cycles and every later point for 5 (2 in the last run) set these numbers. The table gives the charge of each settling cycle less that of the 24th.

| Cycle | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 | 14 | 16 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fin11, tt, enabled at 6 ns, normal (fC) | 26.3 | 0.56 | 0.11 | 0.035 | 0.012 | -0.005 | 0.003 | -0.001 | -0.002 | 0.001 | -0.001 |
| fin11, tt, enabled at 6 ns, gear (fC) | 227 | -102 | -52 | -26 | -6.6 | -1.7 | -0.48 | -0.13 | -0.05 | -0.01 | -0.03 |
| fin12, ss, enabled at 6 ns, gear (fC) | 243 | -124 | -98 | -67 | -30 | -13.6 | -5.9 | -2.5 | -0.98 | -0.47 | -0.01 |
| fin12, ss, enabled from the start, normal (fC) | 26.6 | 0.13 | 0.038 | 0.017 | 0.003 | 0.009 | 0.011 | -0.005 | -0.019 | 0.000 | -0.015 |
| fin12, ss, enabled from the start, gear (fC) | 243 | 0.80 | 0.89 | 0.79 | 0.46 | 0.26 | 0.14 | 0.08 | 0.08 | 0.06 | 0.05 |

The first cycle holds the detector's start from the operating point and is never used. Enabling the pump during the run started gear on a recovery that lost only half its error each cycle at tt and a third at ss, and it was still 1 fC off after 14 cycles at ss. The bench now enables the pump from the operating point, and gear then comes within 0.1 fC by the 12th cycle at ss. The normal charge scatters by about ±0.015 fC from cycle to cycle at ss, which is the resolution of the bench.

After a step of 0.45 ns between points, the normal charge at ss was off by 0.25, 0.053 and 0.004 fC in the first three cycles, and after a step of 0.05 ns by 0.025 fC in the first. The bend read from the first, second and third cycle of every point was 0.225, 0.067 and 0.036 fC at ss (0.214, 0.074 and 0.055 fC at tt), and 0.028 to 0.034 fC after four or five. The bend in gear read 1.20 to 1.42 fC at ss whichever cycle was used.

The bench therefore holds the first point for 12 cycles, a point more than 0.1 ns from the one before it for 3 cycles, and a nearer point for 2. That is 42 cycles a mode. The earlier schedule of 6 settling cycles and 2 and 1 cycles a point read 0.077 fC at tt on fin11, where the settled curve gives 0.052 fC.

The curve costs 142 s of CPU at tt, 172 s at ss and 184 s at ff for both modes, against 90 s that was aimed for. At tt a largest step of 100 ps instead of 50 ps saved nothing (155 s) and moved the bends by up to 0.015 fC, and a forced grid of 20 ps instead of 12 ps saved 8% and moved the normal bend by 0.009 fC, so neither is used. A shorter sweep could only come from fewer cycles, which the figures above do not allow.

## Attempts

Each attempt's tt curve is kept in tests/cases, and tests/test_cpcurve.py checks that the spur model prices the first landing's curve well above the specification's -40 dBc and the present curve below it. The spur is the worst fractional spur that `python3 -m model.spur FILE` gives for the normal curve in the architecture's nominal loop. The overlap is the detector bench's pfd_reset_ps. Bends are in fC, all on the schematics with wire loads, and a dash marks a figure that was not measured.

| Attempt | Overlap tt/ss/ff (ps) | Normal bend tt/ss/ff | Gear bend tt/ss/ff | Worst of ten samples (ps) | Spur at tt (dBc) |
|---|---|---|---|---|---|
| first | 198 / 235 / 168 | 1.24 / - / - | 10.7 / - / - | 12.1 | -21.8 |
| a1 | - | 0.13 / 0.40 / 0.19 | 1.58 / 2.91 / 2.36 | - | -47.8 |
| b1 | - | 0.13 / 0.09 / 0.18 | 1.57 / 1.74 / 2.02 | - | -47.7 |
| s1 | - | 0.075 / 0.076 / 0.14 | 1.39 / 2.07 / 1.30 | 58.1 | -48.0 |
| fin9 | - | 0.077 / - / - | 1.75 / - / - | - | -48.7 |
| fin11 | 489 / 614 / 394 | 0.077 / 0.074 / 0.082 | 1.78 / 1.38 / 2.17 | 24.3 | -48.7 |
| fin12 | 525 / 659 / 423 | 0.049 / 0.032 / 0.068 | 0.65 / 1.50 / 1.03 | 24.1 | -61.1 |

The first landing took the reset from the output inverters straight into a nand, with an overlap near 200 ps, and its replica did not follow gear. a1 senses ua and ub through their own inverters, delays the reset by three inverters with 20 fF loads and has a replica that follows gear. b1 is the a1 netlist on a sweep of 15 points in 25 cycles, where a1 had 17 points in 40 cycles. s1 doubles the output nand stacks, halves the delay loads and gives the normal and gear branches their own sinks. fin9 sets the delay with nfet gate loads, which track the switches over the corners better than plain capacitors, and fin11 trims those loads and the up side's output stage to centre the static phase error. fin12 is the present circuit: fin11 with the gear changes and gear matching changes below, and gate loads of 3.1 um in the reset delay (see pfd-reset-settling.md).

The worst of ten samples is the static phase error over the ten fixed-seed mismatch samples at tt of the detector-and-pump bench with the filter. For fin11 and earlier it was run with 0.3 pF on vctrl, and for fin12 with the oscillator's 7.1 pF.

The a1 to fin11 curves came from an earlier form of the curve bench, with 15 or 17 points (±0.02 and ±0.6 ns among them), 6 settling cycles and the pump enabled at 6 ns, so their bends and spurs are not directly comparable with those of the present bench. The first, gear and fin12 curves come from the present bench.

| File | Netlist | Bench |
|---|---|---|
| cp_curve_first.csv | first landing | present curve bench |
| cp_curve_a1.csv | a1 | earlier curve bench, 17 points |
| cp_curve_b1.csv | a1 | earlier curve bench, 15 points |
| cp_curve_s1.csv | s1 | earlier curve bench, 15 points |
| cp_curve_fin9.csv | fin9 | earlier curve bench, 15 points |
| cp_curve_fin11.csv | fin11 | earlier curve bench, 15 points |
| cp_curve_gear1.csv | fin11 with the follower at four times in gear | present curve bench |
| cp_curve_gear2.csv | fin11 with the follower at nine times in gear | present curve bench |
| cp_curve_gear3.csv | gear2 with 7.2 pF on dump | present curve bench |
| cp_curve_fin12.csv | present circuit | present curve bench |

## Gear

Single pulses in gear at the curve bench's load (fin11, tt, code 5) showed where the bend comes from. The charge of the switch that is on for the overlap alone, which should not depend on the lateness, was 8.7 fC larger at -0.85 ns than at 0, and 1.6 fC larger at +0.2 ns. Dump sat 35 mV above out at -0.85 ns, 3.5 mV at -0.2 ns, -5 mV at 0 and -14 mV at +0.2 ns, because the follower must carry the average of the net pulse current (23 uA at -0.85 ns) and its output resistance was about 1.5 kohm. Within the cycle dump also rose by about 100 mV while one pulse ran alone, from 225 fC into 1.8 pF. The source and sink drains sit at dump's level until their out switch turns on, so both offsets become charge at out.

Each attempt was first read with the curve bench of the time (14 settling cycles, the pump enabled at 6 ns, and 6 settling cycles for fin11) and read again with the present bench once its settling was fixed. The first reads ranked the attempts wrongly, because the follower's current changed how slowly gear recovered from enable. All are on fin11 at tt.

| Gear attempt | Change | Gear bend, first read | Normal bend, present bench | Gear bend, present bench | Spur of the normal curve (dBc) |
|---|---|---|---|---|---|
| before | fin11 | 1.78 | 0.052 | 1.32 | -48.7 |
| 1 | follower tail at four times in gear (120 more fingers on pa, switched by gear) | 0.83 | 0.053 | 0.76 | -58.5 |
| 2 | follower tail at nine times in gear | 2.22 | 0.053 | 0.68 | -58.6 |
| 3 | as 2, with dump raised from 1.8 to 7.2 pF | 2.17 | 0.038 | 0.49 | -63.4 |

The first attempt cut the dump offset at -0.85 ns to about 1 mV in the single pulse runs and the overlap-only charge error from 8.7 to 4.7 fC. The stronger follower and the larger dump capacitor each took off part of what was left, which points at dump's excursion within the cycle as the remaining cause, but none came near 0.1 fC. fin12 keeps the first attempt. The third, applied to fin12, gave normal bends of 0.034 fC at tt and 0.029 fC at ss and gear bends of 0.61 and 0.89 fC, with the matching unchanged, but its pump bench took 308 and 313 s of CPU against 210 and 235 s. It is not adopted, because it adds about 100 s a corner for a row that stays unmet, and its ff, crossing and mismatch runs were not made. With the gear matching changes the gear bend of fin12 is 0.65 fC at tt, 1.50 fC at ss and 1.03 fC at ff, and the row cp_gear_linearity stays unmet.

## Reset overlap

The pump's switches are taken as settled when the currents of the up and down switches agree within 2%, the tolerance of the matching rows. The time is counted from the later of up and dn crossing mid supply, with the edges aligned at the pins, at the curve bench's load and code 5, on fin12.

| Corner | Normal (ps) | Gear (ps) | Overlap (ps) |
|---|---|---|---|
| tt | 299 | 358 | 525 |
| ss | 410 | 476 | 659 |
| ff | 214 | 273 | 423 |
| ss, 1.71 V, -40 C | 271 | 399 | 713 |
| ff, 1.71 V, 105 C | 330 | 338 | 497 |

With res and cap low at ss, or high at ff, the detector's figures do not change. The row pfd_reset takes the slowest normal settling, 410 ps at ss, as its minimum (415 ps). Gear needs 476 ps at ss, which the overlap at ff does not reach, although ff's own switches settle in 273 ps. A minimum set by gear would need, by the slopes of the gate loads measured here, an overlap of about 800 ps at ss and -40 C, past the maximum below.

The maximum (750 ps) comes from the jitter budget, which gives the pump and the reference 4e-5 rad² at tt. The blocks bench at tt on fin12 (`signoff sim signoff/kemfracsyn.toml blocks --corner tt`) gave the pump 2.60e-5 rad² and the reference 5.5e-7 rad² at 525 ps of overlap, a duty of 6.37% at 2.46 GHz. The pump's own .noise at code 7 at tt, gated by its duty and taken through the architecture's nominal loop (40 uA, 50 MHz/V, N of 24.6), gives 1.99e-5 rad² at 523 ps, 2.91e-5 rad² at 730 ps and 3.25e-5 rad² at 800 ps. Scaled to the blocks run's figure, the pump's term reaches 3.95e-5 rad² near 750 ps.

## Gear matching

The replica follows gear since fin11. The gear mismatch of fin12 over the matched window at every code is 0.63% at tt, 1.99% at ss and 0.39% at ff, against 1.41%, 2.95% and 1.11% for fin11 (see cp-gear-replica-tail.md). The mismatch in normal mode is 0.14%, 0.55% and 0.26%.

## Present circuit

Figures of fin12 on the schematics with wire loads. The pump bench's curve comes from the present curve bench, the static phase error from the detector-and-pump bench with 7.1 pF on vctrl, and the overlap and path skew from the detector bench. The crossings with res and cap low at ss, or high at ff, gave the same figures as ss and ff in all three benches.

| Figure | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 105 C |
|---|---|---|---|---|---|
| cp_curve_bend_fc | 0.049 | 0.032 | 0.068 | 0.036 | 0.032 |
| cp_gear_curve_bend_fc | 0.65 | 1.50 | 1.03 | 0.56 | 2.98 |
| cp_mismatch_pct | 0.14 | 0.55 | 0.26 | 0.47 | 1.25 |
| cp_gear_mismatch_pct | 0.63 | 1.99 | 0.39 | 6.46 | 10.2 |
| cp_step_max_pct | 0.77 | 1.53 | 1.09 | 1.74 | 4.50 |
| cp_ripple_uv | 0.17 | 0.82 | 0.69 | 1.57 | 0.97 |
| pfd_reset_ps | 525 | 659 | 423 | 713 | 497 |
| pfd_path_skew_ps | 0.4 | 5.0 | -7.2 | 11.9 | -3.6 |
| static_phase_error_ps | 2.26 | 11.69 | 12.42 | 28.75 | 2.47 |

Over the ten mismatch samples at tt the static phase error runs from 2.1 to 24.1 ps.
