# Flicker noise of the tail mirror sets the oscillator's phase noise

The blocks bench at tt gave L(1 MHz) of -101.3 dBc/Hz for the oscillator where the loop locks 2.40 GHz, against the architecture's -112 dBc/Hz, and an integrated jitter of 4.85 ps at the 2.34 GHz lock point against the specification's 1.5 ps. The oscillator's term is 5.0e-3 rad² of the 5.1e-3 rad² total. At ss the figures are -109.8 dBc/Hz and 1.73 ps, and at ff -96.7 dBc/Hz and 8.43 ps. All of these are estimates from the model (device noise from .noise, sensitivity from simulated kicks and a tail current step).

White noise alone gives -122.6 dBc/Hz at 1 MHz at tt, of which the tail device carries about half and the coil about a sixth. The rest is flicker noise, which at every corner is 95% from the tail mirror's diode (xdiode in the vco cell, one 8/0.3 finger at 100 µA) and 3% from the tail device. The mirror multiplies the diode's flicker current by 30, the 2 kohm and 1 pF at its gate pass everything below 50 MHz, and the tail current pushes the frequency by about 10 MHz/mA. With the diode's and the bias block's flicker removed, the same budget gives -115.4 dBc/Hz at 1 MHz and 1.8e-4 rad² for the oscillator, which would bring the total to about 1.0 ps at tt.

Any of these would act on the cause: a diode of several times the area at a lower mirror ratio (ten fingers at 1 mA cost 1.8 mW and, by arithmetic, cut the diode's share by about 10 dB), a gate filter with its corner well below the loop bandwidth with a switch that bypasses its resistor during start-up, or a longer tail and diode, whose flicker falls with the gate area. A lower pushing (less change of frequency for a change of tail current) would help every flicker source at once.

The oscillator now has the gate filter with a start-up bypass, a tail and diode of 1 um with source degeneration, and a capacitor on the tail node. Its figures at every corner are in the note on the oscillator's phase noise and jitter at the corners.
