# VCO: start-up bypass left the gate short of the diode

The gate filter (2 Mohm) is shorted by an nfet for the first few hundred nanoseconds after en rises. With 4 um switches the gate was still 2.8 mV below the diode when the bypass opened at ss and 1.4 mV at tt. That offset decays with the filter's 20 us time constant, so the frequency would have drifted by about 140 ppm through the whole lock. Both switches have their sources near 0.9 V and lose most of their drive to the body effect at ss. The diode's own node also settled more slowly through them.

The pass and bypass switches are now 16 um wide (about 450 ohm at ss) and the delay is 300 kohm and 2 pF. The wider switch put 0.7 mV of charge on the gate as it opened, which a half-size dummy driven by the opposite edge takes back. In the start-up deck of the oscillator bench at the lock band, the gate is within 0.05 mV of the diode when the bypass opens at about 450 ns at ss and 350 ns at tt, and it stays there. The bypass needs ibias to be up before en rises, which the sequencer gives by enabling the bias 1 us ahead of the oscillator.
