# Loop: CPU time of the settling run

The settling run holds no XSPICE device. The modulator's word reaches the divider model through four B sources (p3 to p0) whose levels follow the bit-exact pattern of the modulator model, and the divider model gives its edges through a phase output in place of guard points. Each cycle's VCO count is compared with the modulus that the pattern sets for that cycle, so a word that lands in the wrong cycle is a count error. The deck runs at trtol=1.5 with device bypass, which stayed within 0.9 ps of a run at reltol=1e-4 at tt and ss.

## Word sources

Divider edge j of the free-running model falls at a known VCO count after release, and word j must hold through the load window that follows edge j (6 to 14 VCO cycles after it). Each word is changed halfway between the load window of its own cycle and that of the cycle before, over a 0.5 ns linear ramp in a pwl of time, which puts no breakpoint in the run. The change then lies at least 6 VCO cycles (2.5 ns) from either window once the modulator's moduli of 20 to 28 apply, so the loop may move its edges by that much from the free-running ones before a word lands in the wrong cycle. In the loop bench's runs below the edges came at most 112 ps (tt) and 104 ps (ss) from the free-running ones. p loads nothing but the model's inputs and is read only inside a window, so its ramps set no time steps. The count of the cycle before the first word is 16, as with the co-simulated modulator, whose outputs stay low until its first clock edge.

## Where the points went

The figures below are from runs of the settling deck at tt, all from the same start 100 ps from the lock point, 2 µs after the pump was enabled, on the schematics of commit b777d16 with the block figures of one CI run of bench loop at tt (pump code 5, vstart 1.09157 V, kvco 61.7047 MHz/V, cvctrl 7.09 pF). The reference run is the previous deck at reltol=1e-4. The last column is the largest difference of the corrected error from the reference run over the 200 cycles. No run miscounted a cycle. The CPU seconds are ngspice's own, taken while other simulations loaded the machine to between 5 and 9 on 8 cores, so the counts of points and iterations are the firmer measure.

| Deck | Accepted points | Rejected points | Newton iterations | CPU s | Largest difference (ps) |
|---|---|---|---|---|---|
| reference run, reltol=1e-4 | 114,496 | 44,304 | 513,228 | 691 | |
| previous deck (modulator in d_cosim, guard points) | 61,723 | 23,390 | 288,850 | 388 | 0.24 |
| word sources and phase output, trtol=7 | 23,871 | 7,818 | 122,525 | 160 | 14.8 |
| same, trtol=3 | 31,683 | 12,676 | 163,584 | 193 | 2.69 |
| same, trtol=1 | 46,979 | 18,392 | 226,589 | 282 | 0.59 |
| trtol=1, register storage 1e-18 F | 42,826 | 17,080 | 211,645 | 308 | 0.57 |
| trtol=1, storage 1e-18 F, with trtol=1.5 | 37,595 | 14,935 | 190,155 | 277 | 0.79 |
| trtol=1, storage 1e-18 F, with trtol=2 | 34,386 | 13,330 | 175,849 | 263 | 1.60 |
| trtol=1, storage 1e-18 F, with bypass=1 | 42,773 | 17,020 | 211,914 | 226 | 0.92 |
| trtol=1 and bypass=1, storage 1e-12 F | 46,852 | 18,306 | 226,798 | 209 | 1.07 |
| trtol=1.5 and bypass=1, storage 1e-18 F (this deck) | 37,613 | 14,949 | 190,706 | 195 | 0.90 |
| trtol=1, storage 1e-18 F, with chgtol=3e-14 | 32,291 | 12,492 | 167,662 | 232 | 2.63 |
| trtol=1, storage 1e-18 F, with chgtol=1e-13 | 23,056 | 8,027 | 121,884 | 176 | 10.9 |
| trtol=1, storage 1e-18 F, with the reference's edge steps doubled | 41,683 | 17,439 | 210,711 | 266 | 0.78 |

Over the last microsecond of each run the accepted points of a reference cycle fell as follows.

| Deck | Per cycle | 1 ns before to 2 ns after the rising reference edge | Within 1 ns of the falling edge | Elsewhere |
|---|---|---|---|---|
| previous deck | 297 | 217 | 48 | 32 |
| deck at trtol=1 | 204 | 145 | 49 | 11 |
| reference run | 554 | 388 | 92 | 74 |

In the previous deck the guard points 0.1 ps either side of each edge of div and divclk each left about 20 steps of 0.1 to 0.4 ps while the step grew back. Removing them and the modulator's bridges took the accepted points from 61,723 to 46,979 at the same trtol. The register loads then held the step to about 77 ps through every load window, because a bit's current decays exponentially and, at 1e-12 F, stayed above abstol for the whole window, so its truncation error was judged by reltol alone. At 1e-18 F the current falls below abstol within a few load time constants, and the window costs no points. What is left is the switching of the detector, pump and bias on transistors after each reference edge, in steps of 2 to 40 ps.

## Truncation tolerance and bypass

Without an XSPICE device ngspice leaves trtol at its default of 7, which moved the settled error by 12.5 ps. At tt the difference from the reference run did not fall steadily with trtol (0.57, 0.79, 1.60 and 2.69 ps at 1, 1.5, 2 and 3), and device bypass, which cut the CPU time by about a quarter at the same points, moved the mean over the last 100 cycles by 1.3 ps against the same deck without it. The same comparison was then made at ss over 2 µs from one start (band 2, pump code 3, vstart 1.02873 V, kvco 66.375 MHz/V, cvctrl 7.71 pF, 1.71 V), with the previous deck at reltol=1e-4 as the reference run:

| Deck at ss | Accepted points | CPU min | Largest difference (ps) | Mean of the last 100 cycles (ps) |
|---|---|---|---|---|
| reference run, reltol=1e-4 | 111,856 | 12.9 | | |
| previous deck | 61,046 | 7.26 | 0.80 | +0.68 |
| this deck at trtol=1 | 42,483 | 5.32 | 1.13 | +0.98 |
| this deck at trtol=1.5 with bypass=1 | 36,797 | 3.91 | 0.51 | +0.35 |

No run miscounted a cycle. trtol=1.5 with bypass stays within 0.90 ps of the reference run at tt and 0.51 ps at ss, as close as trtol=1 without bypass (0.57 and 1.13 ps), at about 0.6 of its CPU time, so the deck runs at trtol=1.5 with bypass. The ff corner was not compared.

A larger chgtol lets the smallest charges of the switches go, and moved the error by 2.6 ps at 3e-14. Doubling the reference model's steps across its edges saved 3% of the points, and a falling reference edge of 0.5 or 1 ns in place of 200 ps saved 4% (41,287 and 41,176 accepted points, 0.54 and 0.59 ps from the reference run), so the points around the falling edge come from the detector's own switching.

## Loop bench

The loop bench was run with the deck at trtol=1 without bypass at tt and ss at commit 73c3da5 on the schematics (`signoff sim signoff/kemfracsyn.toml loop --corner C`, with LOOP_JOBS at 2 and 1) while other simulations loaded the machine to between 6 and 7 on 8 cores. The figures of main at commit cb4cb7e are from its CI run. The runs chose pump code 5 at tt and 3 at ss, with oscillator gains 1.3% and 4.1% from a rounding edge of the code, so the later rule for codes within 0.5% of an edge would choose the same.

| Figure | tt, cb4cb7e | tt, trtol=1 deck | ss, cb4cb7e | ss, trtol=1 deck |
|---|---|---|---|---|
| lock_error_ps | 0.10 | 0.100 | 0.16 | 0.124 |
| lock_drift_ppm | 0.17 | 0.191 | 0.30 | 0.304 |
| lock_wander_ps | 0.21 | 0.174 | 0.12 | 0.152 |
| model_error_pct | 8.5 | 8.48 | 7.0 | 6.90 |
| settle_count_errors | 0 | 0 | 0 | 0 |
| settle_length_us | 12.2 | 12.16 | 14.5 | 14.48 |
| settle_cpu_min | 36.7 | 31.4 | 42.9 | 36.3 |

settle_cpu_min includes the start run with the pump off (0.4 min). The settling runs took 20,000 accepted points and 2.5 CPU minutes a simulated microsecond at both corners, against 29,400 points for the previous deck in the 2 µs run above. From the counts of points and Newton iterations at tt, the deck at trtol=1 should take about 0.72 of the previous deck's CPU time under equal load, which is an estimate of about 26 minutes at tt and 31 at ss against the CI run of cb4cb7e. The settling run therefore still needs about twice the one CPU minute a simulated microsecond that CI's budget leaves it. Only trtol=7, with 12 to 15 ps of error, came near that. trtol=1.5 with bypass took 0.63 of the CPU time of trtol=1 at tt and 0.73 at ss in the 2 µs runs, so the settling run now takes about 0.5 of the previous deck's CPU; the loop bench has not been run with it apart from CI.

## Points of a reference cycle

Over the last microsecond of the settling run the accepted points of a reference cycle fell as follows, at ss at commit 7fc7921 (pump code 3, 104 cycles) and at tt at 40b0967 (pump code 5, 102 cycles). Rejected points come on top, 27% of all in the runs below.

| Corner | Per cycle | 0.5 ns before to 2 ns after the rising reference edge | 4.5 to 6 ns, around the falling edge | Elsewhere |
|---|---|---|---|---|
| ss | 170 | 113 | 36 | 21 |
| tt | 173 | 118 | 37 | 18 |

The divider's edge lands within the first of these windows, where the detector and pump switch and the steps run from 3 to 25 ps for about 2 ns. The step bounds of the models account for 38 points a cycle: 16 across the reference's rising edge, 8 across its falling edge and 14 across each div pulse.

Each option below was tried on the same ss deck over its first 0.7 µs (0.6 µs after the enable), beside the deck as it stands:

| Options added | Accepted points | Rejected points | Newton iterations | CPU s |
|---|---|---|---|---|
| none (trap, klu, trtol=1.5, bypass=1) | 12,436 | 4,652 | 60,508 | 71.0 |
| itl4=40 | 12,436 | 4,652 | 60,508 | 69.1 |
| newtrunc | 12,436 | 4,652 | 60,508 | 79.1 |
| vntol=1e-5 | 12,387 | 4,614 | 58,634 | 77.4 |
| abstol=1e-10 | 12,435 | 4,652 | 60,269 | 66.0 |

The device models took 48.0 of the 73.9 s of analysis in the first run. A larger itl4 left every point in place, so every rejected point (27%) is a step that failed its truncation error and none a step whose Newton iteration failed. ngspice-45 accepts newtrunc here and leaves the run unchanged. A larger abstol saved under 1% of the iterations. The CPU seconds vary by 20% between identical counts because of the load.

The deck and its one candidate, vntol=1e-5, were then compared over 2 µs after the enable with a run at reltol=1e-4 without bypass, from the same start, at tt and ss with the settings of the loop bench's runs at commit 40b0967 (band 6 and code 5 at tt, band 2 and code 5 at ss). The columns give the largest difference of the corrected error from the reference run over the 200 cycles and its mean over the last 100. No run miscounted a cycle.

| Run | Accepted points | Rejected points | Newton iterations | CPU s | Largest difference (ps) | Mean of the last 100 (ps) |
|---|---|---|---|---|---|---|
| tt, reference run | 79,631 | 32,976 | 381,814 | 421.7 | | |
| tt, deck as it stands | 37,480 | 14,873 | 190,438 | 170.8 | 0.75 | -0.60 |
| tt, vntol=1e-5 | 37,527 | 14,920 | 185,555 | 146.4 | 1.12 | -0.75 |
| ss, reference run | 76,618 | 30,888 | 361,800 | 402.1 | | |
| ss, deck as it stands | 36,842 | 14,470 | 184,098 | 186.4 | 0.61 | +0.36 |
| ss, vntol=1e-5 | 36,745 | 14,396 | 178,960 | 181.0 | 2.36 | -1.87 |

vntol also sets how far a device's terminal voltages may move before bypass evaluates it again, the likely cause of the larger error at no fewer points. The deck as it stands already reads 0.75 ps from the reference run at tt and 0.61 ps at ss, so a cut that must stay within 0.5 ps of that run leaves no room for a looser tolerance, and every looser one in the tables above moved the error by more (trtol=2 by 1.60 ps and chgtol=3e-14 by 2.63 ps at tt). Every kit FET card sets rbodymod=1, which gives each device three internal body nodes, and removing them would change the kit's device model, so it was not tried. No cut of the settling run's cost a reference cycle was found, and the deck is unchanged.
