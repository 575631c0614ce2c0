# VCO: even-harmonic ripple on vctrl

The oscillator bench drove vctrl from an ideal source, so it could not show what the filter's output impedance does. Driven through the filter instead (its pump node held at the control level through 1 Mohm), vctrl carried 15 to 32 mV peak to peak at twice the tank frequency at tt and 0.79 V, the most at band 0, and the oscillator ran about 100 to 400 ppm above the ideal-source bench at the same band and control. The tank's own common mode moves by only 20 to 30 mV at that harmonic. The varactors' charge bends with the swing, so they draw a current at even harmonics from vctrl, and with 1.5 pF on vctrl that current becomes the ripple. The ripple modulates the varactors at twice the tank frequency and shifts the frequency by 12 to 13 ppm per mV.

A current of this kind can only be held down by capacitance on the node, since cutting it would cut the tuning too. Runs of the filter-driven oscillator bench on the schematic at tt, one control level (0.79 V) with every band, with a plain capacitor added inside the oscillator and R3 scaled to keep its pole, gave:

| Extra capacitance | Worst ripple | Worst shift |
|---|---|---|
| none | 32 mV | 400 ppm |
| 2 pF | 10.1 mV | 124 ppm |
| 5 pF | 5.0 mV | 63 ppm |
| 10 pF | 2.7 mV | 38 ppm |

The oscillator now carries 6 pF beside its varactors, and R3 is 7.1 kohm. With 5 pF the rows held at tt, ss and ff, but at ss with -40 C the ripple read 8.05 mV and the shift 104 ppm. More capacitance would cost phase margin beyond the few degrees that the loop gives up at 6 pF. The oscillator bench on the schematic now gives:

| Corner | vco_ripple_mv | vco_ripple_shift_ppm |
|---|---|---|
| tt | 4.42 | 52.1 |
| ss | 2.54 | 25.3 |
| ff | 6.36 | 69.4 |
| ss, 1.71 V, -40 C | 6.89 | 88.6 |
| ff, 1.71 V, 105 C | 3.51 | 13.6 |

The shift is taken at two control levels (0.79 V and 1.24 V at tt) over bands 0 to 3, where the swing is largest, and the ripple over every band and level. The band and control at which the loop locks and the fitted oscillator of the settling run now come from the filter-driven table, so the shift is not an error of the presets. It is the part of the frequency that depends on the impedance at vctrl at twice the tank frequency, which the layout's wiring can change. The row on the shift is set at 100 ppm, a fifteenth of the 0.15% that a race of the band search resolves, and the row on the ripple at 8 mV, which at 12.5 ppm per mV is the same shift.
