# Divider bench: CPU time

Each walk enters every modulus from 20 to 28 nine times, once for each ordered pair that it closes, and the first modulus once more. Its counted cycles therefore take 1,964 clk periods in any order, and with the release and the 48 spare periods, which hold the restart latency of 31 edges, the record is about 2,020 periods long. The CPU time follows from the time points taken in each period and the Newton iterations at each point, and about three quarters of it is the evaluation of the chain's devices.

At 50 steps a clk period and ngspice's default tolerances, each walk solved about 101,000 time points at 3.3 to 3.9 iterations a point, and the two walks took 5.8 to 7.8 CPU minutes a corner. The walks now take 10 steps a period (42 ps at 2.4 GHz, 33 ps at 3.013 GHz) with reltol=1e-2, abstol=1e-10, vntol=1e-4 and device bypass, and the deck saves only the six vectors that the bench reads. A walk then solves about 20,500 time points at 4.4 to 7.1 iterations a point.

The runs below were made with `signoff sim signoff/kemfracsyn.toml divider --corner C` on the schematic, one corner at a time, under a load of 8 to 12 on the 8 cores. The earlier deck is that of commit ff93b08, which differs from the one before it only by printing `rusage all`, and the new deck is that of commit 6d955dd. CPU seconds come from the logs' `ngspice cpu seconds:` lines.

| Corner | Walk | Time points, 50 steps | Iterations, 50 steps | CPU s, 50 steps | Time points, 10 steps | Iterations, 10 steps | CPU s, 10 steps |
|---|---|---|---|---|---|---|---|
| tt | nominal | 101,237 | 369,978 | 189.5 | 20,597 | 115,081 | 45.6 |
| tt | late word | 101,296 | 349,905 | 199.9 | 20,471 | 107,042 | 41.5 |
| ss | nominal | 101,237 | 341,949 | 158.1 | 20,535 | 95,792 | 34.0 |
| ss | late word | 101,296 | 331,354 | 189.3 | 20,461 | 89,624 | 31.2 |
| ff | nominal | 101,927 | 393,721 | 240.6 | 20,713 | 146,584 | 54.6 |
| ff | late word | 101,311 | 376,875 | 227.8 | 20,552 | 129,842 | 56.1 |

The whole `signoff sim` run with the new deck took 89.2, 66.8 and 112.5 CPU seconds at tt, ss and ff under `/usr/bin/time`. Every figure of the bench stayed within the figures below, with no count error in either walk and a restart latency of 31 edges at every corner.

| Figure | tt, 50 steps | tt, 10 steps | ss, 50 steps | ss, 10 steps | ff, 50 steps | ff, 10 steps |
|---|---|---|---|---|---|---|
| divclk_delay_periods | 1.40846 | 1.41290 | 1.54446 | 1.55142 | 1.30414 | 1.30274 |
| divider_power_mw | 0.4415 | 0.43834 | 0.40551 | 0.40698 | 0.47459 | 0.46463 |

## Step and tolerances

The step is the cap on the time points, because at 50 steps ngspice rejected no point at tt or ss. The trials in this section ran the deck of commit ff93b08 with its step and options changed. Fewer steps buy less than in proportion, because an edge still takes about as many Newton iterations when it is crossed in fewer steps. On a 15-modulus walk at tt with bypass, 20 steps a period at the default tolerances took 55,315 iterations against 72,706 at 50 steps, with 3,436 rejected points. trtol from 1 to 20 and itl4=30 left its time points and iterations as they were, while reltol=3e-3 cut the rejected points to 317 and reltol=1e-2 to none. At reltol=1e-2 the same walk took 28,990 iterations at 15 steps and 23,447 at 10 steps. abstol and vntol took a further 4% of the iterations, and bypass about a fifth of the device evaluation time. With 10 steps and the new tolerances, the divclk delay stood 0.0044, 0.0070 and 0.0014 periods from its 50-step value at tt, ss and ff. At 15 steps it moved by 0.0016 periods at tt and 0.0051 at ff, for 13 to 23% more iterations than at 10 steps.

## Catching a miscount

A late release of swallow was planted in a copy of the ss netlist by giving the swallow output stage's clocked nfet (xswallow_n1) a channel length of 1.7 to 2 um in place of 0.15 um. The late-word walk was run on the deck of commit ff93b08 at 50 steps and with the new deck's step, tolerances and saved vectors, and at 2 um the nominal walk was run the same way. The record was lengthened to 200 spare periods so that every cycle could be counted. Miscounted cycles of the late-word walk at ss:

| Channel length (um) | 50 steps | 10 steps |
|---|---|---|
| 1.7 | 0 | 0 |
| 1.75 | 0 | 1 |
| 1.8 | not run | 9 |
| 1.85 | 18 | 11 |
| 2 | 18 | 18 |

At 2 um the two steps miscounted the same cycles, 18 in the late-word walk and 36 in the nominal walk, every one a modulus with p0 set that counted one or two too many. At 1.85 um the 11 cycles of the 10-step walk are among the 18 of the 50-step walk. The same change of 2 um in the tt and ff netlists made the late-word walk miscount the same 36 cycles at both steps at tt and none at either step at ff. With the bench's own 48 spare periods, the late-word walk at 2 um ends at both steps with 81 of the 83 div edges that it needs, so the bench fails. A word launched 5.1 ns after divclk at tt and 2.4 GHz on the 15-modulus walk of the note on a late word (Divider: a late word gives a wrong count) gave the same six wrong counts at both steps, and at 4.9 ns the 10-step walk counted right.
