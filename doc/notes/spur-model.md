# Fractional spur model

The fractional spur row is judged by a phase-domain model of the locked loop (model/spur.py), run once per reference cycle. Its state is the voltage on C2, C1 and C3 and the oscillator's excess phase, advanced over each 10 ns period by the exact matrix exponential of the filter and oscillator. In every cycle the divider edge follows from the modulator's bit-exact sequence and from the oscillator's phase and frequency at the reference edge. The pump's measured charge against phase gives the net charge for that lateness, and the charge enters the C2 node at the middle of the net pulse, half the lateness after the reference edge.

Each fraction runs in the loop that the corner gives it. The band is the one the search ends on for its target, the pump code is the table's entry for that band, and Kvco is the oscillator bench's gain at the lock point. R1 and R3 come from the filter bench. C1, C2 and C3 are the architecture's values until the filter bench prints its own. The curve is measured at pump code 5, and at another code its charge is scaled by the ratio of the two codes' currents. That scaling is an approximation, because switching charge does not scale with the current.

## Tones

A fractional pattern can put tones only at fref times the distance of m times the fraction to the nearest integer. The model looks at m = 1 to 32 and never searches the spectrum at large. After 8192 cycles of settling, the oscillator's phase over 2^18 cycles is detrended and taken through a four-term Blackman-Harris window. A tone's power is the sum over the nine bins of its lobe. The floor is the median bin within a factor of two in offset, with every lobe left out, scaled to a mean and to the lobe's width. A tone is seen only if its lobe is 10 dB or more above that floor, and it is then reported above the floor. Where nothing is seen, the least tone that would have been seen is reported, so a high floor of shaped or folded noise reads as a high figure, never as a low one. No floor is taken below -120 dBc.

A beat closer to zero than 12 bins (4.6 kHz) cannot be resolved in the record, together with its harmonics. These beats (0.5 plus one LSB, 1 kHz from an integer, and the slow beats of decimal fractions) go to a quasi-static loop. It finds the lateness at which the pattern's mean charge is zero at many phases along the beat, each from two windows a quarter of the highest harmonic's period long or less. The mean of the two windows gives the harmonics, half their difference gives the floor, and each harmonic goes through the closed-loop response. At 1 kHz from an integer with a ±0.55 fC step, the quasi-static loop and a cycle-by-cycle run of 2^20 cycles agree within 0.6 dB on the first ten harmonics.

The bench prints `fractional_spur_dbc` (the worst over the set), `fractional_spur_offset_khz` and `fractional_spur_seen` (0 when the figure is a detection limit), with a line naming the fraction. Every tone looked for is written to spur_tones.csv in the bench's run folder. Without cp_curve.csv in the pump bench's folder the figure is not printed, the bench says why on stderr, and the row reads as not measured.

## Fraction set

| N.f | Beat | Method |
|---|---|---|
| 24 ± 0.00001 | 1 kHz | quasi-static |
| 24 ± 0.0001, 0.0005 and 0.002 | 10, 50 and 200 kHz | cycle by cycle |
| 24.5 plus one LSB | 17.9 Hz (m = 2) | quasi-static |
| 24.3 plus one LSB, 23.7 | 101 Hz and 18 Hz (m = 10) | both |
| 24.123456 | 1.24 MHz (m = 8) | cycle by cycle |

## Results on synthetic curves

These figures come from the model alone, run here on synthetic curves in the architecture's nominal loop (Icp 40 µA, Kvco 50 MHz/V, the architecture's filter), with the step spread over 1 ps unless stated. The design review's figures come from its own phase-domain model over 10 to 200 kHz from an integer.

| Curve | 10 to 200 kHz from an integer (dBc) | 1 kHz (dBc) | 0.5 plus one LSB (dBc) | Design review (dBc) |
|---|---|---|---|---|
| ±1.5 fC step | -20.2 | -21.0 | -26.9 | -22 |
| ±1.5 fC step over ±60 ps | -21.9 | -22.7 | -33.3 | |
| ±0.55 fC step | -28.8 | -29.7 | -35.5 | -26 |
| ±0.25 fC step | -35.6 | -36.5 | -42.4 | -37 |
| ±0.1 fC step | -43.6 | -44.4 | -50.3 | |
| UP and DN slopes 2% apart | -55.1 | -55.8 | -68.8 | -55 near an integer, -70 at 0.5 plus one LSB |
| straight line | none seen, limit -88 | none seen | none seen | -102 |

The near-integer spur scales with the step, 20 dB a decade, and hardly depends on the beat between 1 and 200 kHz, because the loop follows the balancing lateness inside its bandwidth. The review's figures for ±0.55 fC and ±0.25 fC came from the pump's simulated curves at 290 ps and 410 ps of overlap, which the step alone does not describe, so they need not scale as the step does. The straight line's -102 dBc lies below what the record can see, because the modulator's own shaped noise puts -98 dBc into a lobe at 400 kHz. The model bounds it at -88 dBc.

In each corner's own loops (band, pump code and Kvco of every fraction's lock point, from the runs of `signoff sim signoff/kemfracsyn.toml blocks` at tt, ss and ff), a synthetic curve of the code 5 pump's slope (31.5 µA) with a step gives the figures below. The scaling to another code moves step and slope alike, so a step is worth 1.5 fC / 31.5 µA (48 ps) at every corner, against 38 ps at 40 µA in the nominal loop, and the spur stands about 2 dB higher.

| Step at code 5 | tt (dBc) | ss (dBc) | ff (dBc) |
|---|---|---|---|
| ±1.5 fC | -18.2 | -18.2 | -18.2 |
| ±0.1 fC | -41.6 | -41.6 | -41.5 |

A curve straight within ±0.1 fC (the architecture's target) therefore meets the -40 dBc row by 1.5 dB and misses the -50 dBc stretch row. The stretch row needs a step of about ±0.04 fC, since the spur follows the step at 20 dB a decade.

## Cost

The sweep of the twelve fractions takes 18 to 28 s of CPU a corner on one core, measured here while the machine was shared. About 9 s of it is the cycle-by-cycle run of all twelve fractions side by side, and the rest is the quasi-static loop of the five fractions with slow beats. The bandwidth and peaking figures add 0.7 s.
