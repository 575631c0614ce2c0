# VCO: control ripple at ff with the bias block's current

Once the oscillator bench took its current from the bias block, the oscillator at ff ran on 118.7 µA instead of 100 µA, its tank swung wider, and the even-harmonic ripple on vctrl read 9.40 mV against the 8 mV of vco_ripple (6.28 mV at tt, 3.70 mV at ss). At the slow and cold crossing it read 8.41 mV. The ripple is the varactors' even-harmonic current into the capacitance on vctrl, so it falls as that capacitance grows.

Adding capacitance on vctrl alone would lower the loop's phase margin, because C2 and C3 together set the pole above the zero. The first attempt moved 3 pF from C2 to vctrl instead: C2 goes from 6 to 3 pF, the capacitor beside the varactors from 6 to 9 pF, and R3 from 7.1 to 5.1 kohm to keep the R3-C3 pole near 3 MHz. The sum C2 + C3 and the pole stay, so the linear loop keeps its margin within 0.2 degrees, and its bandwidth falls by 1.6%.

Blocks bench runs on the schematic (`signoff sim signoff/kemfracsyn.toml blocks`), before at commit 5a92118 and with the change at commit 39b69c4:

| Corner | vco_ripple_mv | bandwidth_mhz | peaking_db | lf_c3_pf |
|---|---|---|---|---|
| tt | 6.28 to 4.44 | 0.352 to 0.347 | 1.58 to 1.58 | 7.53 to 10.53 |
| ss | 3.70 to 2.61 | 0.287 to 0.283 | 1.55 to 1.53 | 8.20 to 11.56 |
| ff | 9.40 to 6.66 | 0.462 to 0.456 | 1.80 to 1.79 | 6.84 to 9.50 |

The bandwidth at ss keeps 1.2% over its 0.28 MHz limit. The worst fractional spur moves from -61.0, -56.1 and -53.1 dBc to -60.5, -59.6 and -51.5 dBc at tt, ss and ff, lock time from 18.0, 18.4 and 18.0 µs to 18.3, 18.8 and 18.0 µs, and lf_hold_settle reads 299, 389 and 198 ns. The pump curve bench holds its output through the new 3 pF of C2, and the bend in gear reads 0.69, 1.51 and 1.03 fC. The oscillator bench at the four crossings now reads 3.2 to 5.9 mV of ripple.

The attempt was taken back. In CI at commit a72a119 the pfdcp deck's ten mismatch samples at tt read a worst static phase error of 38.3 ps against the 30 ps of static_phase_error_mismatch, where they read 24.1 ps with C2 at 6 pF (the same deck with only C2 restored, run beside it). C2 alone therefore moves the lock point of a mismatched pump. A likely cause, not checked by a run, is that the pump node moves twice as far under each switching edge on half the capacitance, which changes how the switches' charge divides between the node and the current sources. The filter and oscillator stand as before the attempt, and vco_ripple stays pending at ff with 9.41 mV. A second attempt must keep C2 at 6 pF, so the ripple must be cut at its source, the varactors' even-harmonic current, or by capacitance on vctrl with the pole and margin held by another element of the filter.
