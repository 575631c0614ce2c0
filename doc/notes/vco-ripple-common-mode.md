# VCO: the tank's common mode moved the frequency through the filter

Once the tail had been lengthened and degenerated and given 10 pF on its node, the blocks bench at tt read vco_ripple_shift 121 ppm against a limit of 100 ppm, where it had read 52 ppm before. Short runs of the oscillator bench (level 2, bands 0 to 3, filter-driven against the ideal source) gave 180 ppm and 9.4 mV of ripple at ff, so the ripple row failed there too. The tail node and the filtered gate followed the same waveforms in both runs (7 mV and 0.4 mV of ripple at twice the carrier), so the tail path does not move the frequency by itself.

The 10 pF lets the pair draw its current in narrower pulses at twice the carrier. At band 0 the swing grew from 1.03 V to 1.15 V and the tank's common mode at twice the carrier from 28 mV to 53 mV at tt. The larger swing raised the varactors' even-harmonic current and so the ripple on vctrl. The common mode reaches the varactor gates through the coupling capacitors, and there it adds to the ripple on vctrl, so each mV of ripple moved the frequency by about 17 ppm instead of 12.5 ppm. With 6 pF more on vctrl, the ripple and the shift at ff both halved, which confirms the path, but that capacitance would move the filter's third pole.

Runs of the oscillator bench's first four bands at 0.82 V, ff, schematic:

| Oscillator | Common mode | vctrl ripple | Shift |
|---|---|---|---|
| 3 mA tail, fixed capacitor across the tank | 46 mV | 9.4 mV | 180 ppm |
| fixed capacitor split to vss | 13 mV | 9.6 mV | 75 ppm |
| split, 2.5 mA tail | 14 mV | 7.5 mV | 65 ppm |
| split, 2.4 mA tail | 14 mV | 7.1 mV | 64 ppm |

The fixed capacitor is now one capacitor from each side of the tank to vss, which holds the common mode without changing the differential capacitance. The tail mirror's ratio is 24 (2.4 mA), with the diode's degeneration cut to four units so that both still drop the same voltage. The lower swing raised every band by 0.4%, so the fixed capacitor was trimmed up by 1% to keep band 0 at 2.62 GHz at the top of the window. Before that trim, the 2.40 GHz lock point sat at the peak of band 7's gain, and kvco_max read 68.4 MHz/V at tt against 70 MHz/V.

The blocks bench on the schematic then gave:

| Corner | vco_ripple_mv | vco_ripple_shift_ppm | kvco_max_mhz_per_v | vco_pn_1mhz_dbc |
|---|---|---|---|---|
| tt | 6.56 | 51.5 | 63.3 | -122.3 |
| ss | 5.29 | 31.6 | 67.9 | -120.5 |
| ff | 7.79 | 57.6 | 72.2 | -120.9 |

The gain rows are judged at tt only. At ff the ripple peaks at 1.07 V (band 0), close to 8 mV. A 2 mA tail, with the fixed capacitor trimmed to match, gave 6.07 mV there, but at tt the 2.46 GHz target then fell on band 4 at 0.81 V, where the gain peaks, and kvco_max read 73.6 MHz/V against 70 MHz/V. The lower the swing, the higher the gain's peak in each band (band 5 peaks at 67.6 MHz/V with 3 mA, 71.3 with 2.4 mA and 73.8 with 2 mA at tt), so the tail stays at 2.4 mA. Whether kvco_max is met depends on where the three lock points fall on those peaks. Shifting every band of the 2.4 mA table by -0.1% puts the 2.46 GHz target on band 4 and gives 70.8 MHz/V.

The oscillator bench holds en high from the start, so the start-up bypass never closes, and the tail's step at start-up leaves the filtered gate about 8 mV above the diode for the whole run. A run with the gate tied to the diode through 500 ohm gave 119 ppm instead of 121 ppm, so that offset is not the cause.
