# Kick steps misread while the oscillator was still settling

The first extraction of the impulse sensitivity fitted a straight line to the crossings on each side of a kick and compared the two lines at the kick. Against a second, unkicked run of the same deck, the steps read up to 25 fs wrong on kicks that moved the phase by about 150 fs. The oscillator's frequency was still drifting by a few kHz a nanosecond after start-up, and extrapolating each line over several cycles turned that curvature into a step.

The crossings of the whole run are now fitted at once, as one polynomial of degree 7 in the cycle number for the unkicked waveform and its drift, plus a step at each kick and an offset of the falling edges. Crossings within 1.5 ns of a kick are left out while the amplitude recovers. On the same run the steps then agreed with the unkicked reference within about 7 fs, and the fit leaves about 1 to 2 fs rms of residual, which is the integration's own scatter at 200 steps a cycle.
