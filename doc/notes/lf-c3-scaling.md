# Filter: C3 raised to 7.5 pF against the control ripple

The filter had C3 of 1.5 pF on vctrl, the varactors included, behind R3 of 35 kohm. To hold the varactors' even-harmonic ripple to a few mV, the oscillator now carries 6 pF beside its varactors, so the filter bench reads 7.53 pF on vctrl at tt. R3 is cut to 7.1 kohm, which keeps the R3-C3 pole at 3.0 MHz. C1, C2 and R1 are unchanged, because C2 limits how far the pump's output moves during a pulse.

Below the R3-C3 pole, C3 adds to C2, so the loop loses some phase margin. The linear model (model/linear.py) gives the figures below for the nominal loop (Icp 40 uA, Kvco 50 MHz/V, N 24) and at the ends of the loop-gain window that the bandwidth row allows, 0.74 and 1.39 times nominal. Gear is the pump at nine times with two thirds of R1 shorted. Each entry gives bandwidth, phase margin, peaking and the slow time constant.

| Loop gain | Mode | C3 1.53 pF, R3 35 kohm | C3 7.53 pF, R3 7.1 kohm |
|---|---|---|---|
| 0.74 | normal | 0.284 MHz, 63.4 deg, 1.51 dB, 2.30 us | 0.287 MHz, 57.3 deg, 1.76 dB, 2.34 us |
| 1.00 | normal | 0.391 MHz, 62.7 deg, 1.24 dB, 2.75 us | 0.382 MHz, 55.5 deg, 1.53 dB, 2.76 us |
| 1.39 | normal | 0.558 MHz, 59.7 deg, 1.03 dB, 3.01 us | 0.510 MHz, 51.7 deg, 1.55 dB, 3.01 us |
| 0.74 | gear | 0.932 MHz, 56.6 deg, 1.73 dB, 0.80 us | 0.889 MHz, 51.4 deg, 2.07 dB, 0.81 us |
| 1.00 | gear | 1.267 MHz, 54.1 deg, 1.53 dB, 0.93 us | 1.153 MHz, 48.6 deg, 2.05 dB, 0.93 us |
| 1.39 | gear | 1.709 MHz, 49.2 deg, 1.73 dB, 1.01 us | 1.488 MHz, 43.8 deg, 2.62 dB, 1.01 us |

The closed-loop poles at nominal move from 58, 399, 490 and 4192 kHz to 58 kHz, a pair at 330 kHz and 7.6 MHz.

In normal mode the bandwidth stays within 0.28 to 0.56 MHz and the peaking below 2 dB over the whole window, and the slow time constant, which sets the settling run's length, is unchanged. Gear loses about 5 degrees and peaks up to 2.6 dB at the top of the window, which the model's lock-time run must take into account when it sets the gear's length. Taking the 6 pF out of C2 instead would keep the loop as it was, but it would leave C2 at nothing, and the pump's output would then follow every pulse.

The filter bench prints lf_c3_pf as every capacitance on vctrl as the loop sees it (the drawn 0.41 pF, the oscillator's 6 pF and its varactors, and the wires), so the model takes C3 from it alone and adds no part of vctrl_cap_ff. On the schematic it reads 7.53 pF at tt, 8.20 pF at ss and 6.84 pF at ff, with R3 at 7.10, 8.15 and 6.11 kohm.
