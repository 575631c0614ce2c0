# Harmonics of a slow beat merged in the spectrum

At 1 kHz from an integer, a record of 2^18 reference cycles has bins of 381 Hz, so the beat's harmonics lie 2.6 bins apart and their lobes overlap. The tone search merged harmonics 5 to 32 into one group about 27 kHz wide, whose power was mostly shaped noise. With a curve whose two sides differ in slope by 2%, that group read as a detection limit of -52 dBc, while the tone at 1 kHz is -56 dBc.

A beat closer to zero than 12 bins now takes every harmonic of its own to the quasi-static loop, which finds the balancing lateness of the pattern at many points along the beat and passes each harmonic through the closed-loop response. With a ±0.55 fC step, the quasi-static loop and a cycle-by-cycle run of 2^20 cycles agree within 0.6 dB on the first ten harmonics of the 1 kHz beat (-29.7 dBc at the fundamental in both).
