# VCO: the filtered tail gate drifted in simulation

With the tail's gate fed through 2 Mohm and no capacitor on the tail node, the gate kept rising after the start-up bypass had opened, by about 6 mV/us at tt, and stood 17 mV away from the diode's voltage in the kicked noise run. The frequency drifted by tens of ppm every 100 ns, and the kicks' DC part read eight times too high. A gate held by an ideal source drew 20 to 30 nA on average over whole cycles. A lone tail device with its gate on a source and 0.3 V of ripple at 4.8 GHz on its drain drew 380 nA, and 47 nA at 480 MHz. That is a charge lost by the transistor model on every cycle, not a physical current, but through 2 Mohm it sets the gate as a real leak would.

The ripple on the tail node is 130 mV peak to peak without a capacitor and drives the loss through the tail's gate-drain overlap. A 10 pF capacitor on the tail node brings it to about 10 mV, and the gate then stays within 0.05 mV of the diode from the end of the start-up to 1.4 us at tt and ss. The capacitor also shunts the tail's noise at twice the carrier, which had been half of the white noise.

Splitting the fixed capacitor to hold the tank's common mode (see the note on the tank's common mode and the frequency through the filter) moved more of the even harmonic onto the tail node, whose ripple at twice the carrier is now about 9 mV at ss and 10 mV at tt. In `make vco-startup` at ss the gate's 10 ns average then drifts by about 85 uV/us from 600 ns to the end of the 1.1 us run, while the diode stays flat, and would leave 0.05 mV near 1.25 us. At tt and ff it holds within 30 uV to the end of the run. A 15 pF tail capacitor brought the tail's ripple to 6.1 mV at ss in a short run of the oscillator bench, with the same control ripple and shift. It is not in the design, because its start-up and noise runs were not made.
