# Static phase error with mismatch at ss: over 30 ps

The pfdcp deck ran its ten mismatch samples at tt alone, on an ideal 10 µA reference at code 7 with the filter at vdd/2, which no lock point uses. Run at ss, 1.71 V, 105 C, on the bias block's current at code 8, with the filter preset to vsearch and to both ends of the lock range widened by 53 mV, the worst sample read 57.3 ps against 30 (`signoff sim signoff/kemfracsyn.toml pfdcp --corner ss`, schematic, before the change). The deck now runs those levels, that code and that current at every corner and sample.

## Cause

Each part's share was read in two ways on the schematic at ss, at vsearch: by turning the kit's mismatch off in all devices but one group (copies of the kit's four 1.8 V device subcircuits with the mismatch switch at zero, twenty fixed seeds), and by a 10 or 50 mV step on one device's gate, times the kit's threshold spread for its size. Neither form enters the project; the numbers below come from them.

- The pump's sources. A millivolt on xps, xrps, xns or xrns moved the lock point by 11 to 14 ps, where the pulse width (about 0.7 ns at ss) and the sources' gm/Id of 12 give 8 ps. The rest came from dump: a mismatch of source and sink flows into dump while the pump idles, the follower's output resistance holds dump that far from out, and the source drains carry the difference into out at each switching edge. With an ideal follower the figure was 8.2 ps/mV; with four times the follower's current, 10.1.
- The nfet steering pair. Near vsearch xn sits about 0.9 V below the gates, so the standard-threshold switches had little drive and their threshold difference timed the steering: the pair alone gave 14.4 ps rms. Making them twice and six times wider added their channel charge to out and moved the lock point at the bottom of the lock range by up to -120 ps.
- The pfet steering pair at the bottom of the lock range, for the same reason: 10.1 ps rms there alone.
- The detector's reset pfets xuap3 and xubp3 (1.7/0.15 um, 22 mV of threshold spread), which time the ends of UP and DN: 0.31 ps/mV, 6.9 ps each.

## Attempts, pfdcp deck at ss, schematic, twenty fixed seeds at vsearch unless named

| Change | Rms | Nominal |
|---|---|---|
| before | 22.5 ps (ten seeds) | 1.5 ps |
| sources at 3.6 to 9 times their area | 15.7 ps | -1.0 ps |
| and steering switches at twice their width, both pairs | 11.9 ps | -18.4 ps, -120 ps at the bottom |
| sources, follower at four times its current, reset pfets at four times their area | 15.2 ps | 11.2 ps |
| and lvt nfet steering switches at their width | ten seeds: 5.2 ps at vsearch, 10.5 ps at the bottom | -13.2 ps at the bottom |
| and lvt pfet steering switches (l=0.35) | ten seeds: 11.4 ps at each level | |
| and stronger switch drivers | ten seeds: 10.3 ps at the bottom | 13.9 ps at vsearch |
| and standard pfet steering switches at twice their width | ten seeds: 7.4 ps at the bottom | -15.3 ps at the bottom |

Two forms of the sources were then taken back after the blocks bench at tt, ss and ff (schematic). Nfet sinks of 36 fingers of 2/4 um, against the 2/2 um fingers of their mirror, gave 5% more current at tt and 11% at ff, where the bandwidth read 0.563 MHz against 0.56, the lock time at tt 21.8 us against 20 and the normal-mode bend at ff 0.109 fC against 0.1. Pfet sources of 4/3 um and 4/2 um fingers left UP 2.5% and 2.2% from DN in gear at the window's edges at ss, against the 2% of cp_gear_matching, because the replica's loop, whose tail runs out of headroom there, holds longer fingers in triode less well.

## Fix

The pump's pfet sources carry 2.25 times their area (30 fingers of 4/1.5 um), with the replica's half scaled with them, and the replica amplifier's tail runs at twice its current, which keeps UP within 1.8% of DN in gear at both window edges at ss. The nfet sinks keep the fingers of their mirror. The dump follower runs at four times its current with its pair and mirror four times wider. The nfet steering pair and its replica half are lvt, and the pfet steering pair is twice as wide. The detector's reset pfets are 3.4/0.3 um, and the nand3 pfets beside them 0.84/0.3 um. xupbp, which centres the static phase error, goes from 2.2 to 2.6 um, so that the samples spread about zero over the three levels.

The pfdcp deck at this change, `signoff sim signoff/kemfracsyn.toml pfdcp` on the schematic: nominal 13.3 ps at tt, 5.0 ps at ss and 17.5 ps at ff, each the worst of the three levels (the bottom); the ten samples read at most 18.2 ps at ss and 24.6 ps at tt. The blocks bench at tt, ss and ff (schematic, with xupbp at 2.4 um) met every row that it met before, with cp_gear_matching at 1.80% at ss, the detector's overlap at 568, 707 and 448 ps, and the bend in gear, which stays pending, down to 0.39, 1.04 and 0.78 fC.

At the slow and cold crossing (ss, 1.71 V, -40 C) the same deck reads 33.7 ps nominal and 49.7 ps for the worst of ten samples, both at the top of the lock range, where the nfet steering switches have the least drive. The crossing is listed as a miss in the pending list.
