# Lock runs: the divider counted oscillator edges that were not there

The targets either side of band 8's preset at tt, and most targets at ss, did not settle in the lock runs. In a run at ss (band4- of an earlier blocks run, gear 56) the output ran 1 to 3% fast through the whole of gear, vctrl swung between 0.3 and 2.2 V, and the divider edge jumped by about 5 ns within single reference cycles. One divider cycle held 49 oscillator periods, and the clock's rising edges, read from the record, came 0 and 209 ps apart in about 380 places over 12 µs.

The banded oscillator ends each time step 1 fs past the crossing of its clock output, where the clock is only about 0.08 mV beyond vdd/2. The simulator's relative tolerance lets the solved node move by up to about 0.9 mV, and after a step cut short by an event the clock was read back across the threshold for a femtosecond or two. The divider's bridge counted each such crossing as an edge, so the divider ended its cycle early and the detector saw a phase step of several nanoseconds. The loop spent its gear slipping cycles. The first sequence settings were chosen from runs with this fault, and they have been set again.

The guard is now 100 fs, which leaves the clock about 8 mV past the threshold at the end of every step. The edges then reach the bridges 100 fs late, the same on every edge, and the lock time does not see it. The same run had no false edge, acquired in gear within about 1.5 µs, and took 35% fewer time points. A test of the banded oscillator holds every sampled edge at least 2 mV past the threshold.

The behavioural loop's own oscillator (model/vco.va) keeps a guard of 50 as. In a 5 µs run of that loop (`python3 -m model.behavioural --tstop 5e-6`) the clock sample at every crossing lay within 1 mV of the threshold, but none of its 12,146 edges was false. That loop has no logic events to cut its steps short.
