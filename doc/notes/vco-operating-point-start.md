# VCO: a start from the operating point skipped the start-up bypass

The oscillator bench and the transistor loop deck both start the oscillator from the operating point with en high. The delay node of the start-up bypass is then already high, so the bypass is open before the tank swings. As the swing builds, the tail's overlap capacitance pushes the filtered gate above the diode, by 5.2 mV at tt and 11.4 mV at ss (ideal bias currents), and the gate can only return through the 2 Mohm filter, with a time constant near 15 µs. After a real enable the bypass holds the gate through the start, and the gate then stays within 10 µV of the diode.

Runs of a single-band oscillator deck (band 6 at tt, band 2 at ss, vctrl at the preset) gave the size of the error:

| Corner | Gate above the diode | Frequency against a pulsed enable | Drift at a fixed control, start from the operating point | Drift at a fixed control, pulsed enable |
|---|---|---|---|---|
| tt | 5.2 mV | 275 ppm slow | 19 ppm/µs | under 1 ppm/µs |
| ss | 11.4 mV | 465 ppm slow | 26 ppm/µs | within 5 ppm/µs |

In the transistor deck with the pump off, the free oscillator sped up at a fixed control by 43 ppm/µs at tt (150 to 390 ns) and 72 ppm/µs at ss (150 to 290 ns), which is this recovery together with the rest of the start.

Both decks now give the delay node an initial condition of 0 V, so the bypass is on through the tank's start, as after the sequencer's enable, and opens 240 to 470 ns later depending on the corner. In the oscillator bench this is after the last window of each run, which ends at 233 ns. In the transistor run it falls after the ten cycles at tt and ss, and within them at ff. The opening itself moved the frequency by about 15 ppm for 40 ns at tt.

The gate no longer moves, but the tank's own start still has a tail when the pump is enabled at 177 ns. In the loop bench's transistor runs the free oscillator rose by 2.8 ppm at tt and 12.4 ppm at ss between the two 20 ns windows before the enable (loop_free_drift_ppm). At ss the tank starts about 15 ns later than at tt, and its frequency approaches its final value with a time constant of roughly 40 ns.
