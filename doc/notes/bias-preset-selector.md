# Bias: one preset buffer for four levels

The bias block now gives a single preset output, vpre, through one buffer behind a four-way selector on its divider (sel1 sel0: 00 vsearch, 01 vref, 10 the window's low edge, 11 its high edge). The vref and vsearch buffers are gone.

The nfet-input buffer that served vref and vsearch still followed its input within 5 mV at 0.35 V in a DC sweep, but a step from vsearch to the low edge into the hold load undershot to 0.26 V and rang at about 4 MHz for over a microsecond, because the pair's tail had no headroom left. A pfet pair now works beside the nfet pair, and both of its currents are mirrored into the same first-stage output, so one pair or the other carries the loop at every level.

With both pairs on, the loop gain into the hold load (C1 behind the 80 ohm switch) had 25 degrees of phase margin at vref and 24 at the low edge, since the output pole with 180 pF sits near 2 MHz. Halving the pair currents or doubling the Miller capacitor changed it by a few degrees. A 130 ohm resistor in series with the output adds a zero with the load, and the AC loop gain on the schematic then shows 51 to 71 degrees at tt, ss and ff over the four levels (43 to 56 degrees with hold off).

At ss the step from vsearch to the low edge was then slew-limited to about 1 mA of pull-down and took 482 ns to settle within 1 mV in the filter bench. The output nfet is now 24 units instead of 12, which cuts it to 273 ns and raises the bias power from 0.36 mW (two buffers) to 0.38 mW at tt.

A divider from vdd cannot hold the edge taps a fixed 0.35 V from the rails. The taps are set so that the edges lie 3 mV inside the matched window at ss (1.71 V), 22 mV at tt and 40 mV at ff, in the bias bench on the schematic.

Two rows hold each edge between 0 and 50 mV inside the window. At 60 MHz/V, 50 mV takes about 3 MHz from the reach that the edge race tests, less than the race's own resolution of 0.15%, and a swapped selection reads over a volt.
