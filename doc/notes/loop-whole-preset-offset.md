# Loop: the oscillator in the loop runs 770 ppm off its preset

In the whole transistor run at tt, with the bias and the oscillator both enabled at the operating point, the oscillator ran 769 ppm below the locked frequency at the preset vctrl of 1.092 V (band 6), where the oscillator bench's table puts the locked frequency. The earlier run that started the bias and the oscillator together from a pulse saw about the same offset (821 ppm slow), so the shared enable is not its cause. Once the pump was enabled the loop raised vctrl by 31 mV in about 1.75 µs, which matches the offset at the table's gain of 62 MHz/V.

After that peak vctrl fell by 0.3 to 0.4 mV every 100 ns to the end of the 6 µs run, so the oscillator at a fixed vctrl was still speeding up by 70 to 100 ppm a microsecond.

A start 100 ps from the lock point is then a start with a 770 ppm frequency step. Over ten reference cycles the free phase error moves by 77 ps, and the whole run needs several of the loop's 2.7 µs slow time constants to remove the step. The cause of the difference between the oscillator bench's table and the oscillator in the loop has not been found. The preset is not changed here.

Two causes fit the figures, and neither has been simulated apart yet. The transistor deck steps at a fiftieth of the VCO period (8.2 ps), where the oscillator bench that made the table steps at 7 ps, and trapezoidal integration slows an LC oscillator by about (2πfh)²/12, which makes the loop's oscillator about 370 ppm slower than the table. And with en high at the operating point, the oscillator's start-up bypass has already opened when the tank starts to swing, so the tail's gate starts at its DC value and follows the oscillating tail only through the 2 Mohm filter, whose 20 µs time constant is of the order of the drift that remains after the step. The sign of that drift has not been checked against the gate's.

Three causes were later separated in short runs of a single-band oscillator deck and of the transistor deck with the pump off. The step difference makes the loop's oscillator 353 ppm slower at tt. The oscillator bench's ideal bias currents put its table 208 ppm low at tt and 1750 ppm low at ss against the bias block that feeds the loop. A start from the operating point with en high leaves the tail gate 5 to 11 mV above the diode, which makes the oscillator 275 to 465 ppm slow and lets it speed up by 19 to 26 ppm/µs at a fixed control. The notes on the transistor deck's step, the oscillator bench's bias feed and the start from the operating point give the fixes. The oscillator bench's own error at the preset then remains, 171 ppm at tt between the table and the transistor deck with the pump off.
