# VCO: the start-up bypass leaves the tail gate short at ss and -40 C

In the oscillator bench at ss, 1.71 V, -40 C with high resistance and capacitance, the start-up run ended with the frequency still falling by 6.2 ppm over its last 100 ns, so the bench stopped without a start-up time. A 2 us run of the same deck at band 8 showed the cause. The diode side of the gate filter (mid) was still rising when the bypass opened, from 899 mV at 200 ns to 922 mV at 500 ns, and the tail gate stood 15 mV below it after the bypass had opened. The gate then crept up through the 2 Mohm filter by about 0.8 mV/us, and the frequency fell with it. At ss and 105 C the same run had the gate within 0.05 mV of mid from 350 ns on.

The pass and bypass nfets have their sources near 0.92 V at this crossing, and with the cold threshold and the body effect they have little drive left from 1.71 V on their gates. They charge mid, the tail gate and its 5 pF too slowly to finish before the bypass opens. With the later oscillator (2.4 mA tail, fixed capacitor split to vss) the start-up run at this crossing still stops, with the gate 3.9 mV below the diode at the end of its record. The oscillator has not been changed for this yet, and the crossing is listed as open. More drive on the two switches (a transmission gate in place of each nfet) or a later opening of the bypass at cold would address it.
