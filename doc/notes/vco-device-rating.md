# VCO: bank switches and the top varactors past the devices' 1.95 V

The kit models and rates its 1.8 V fets to 1.95 V between any two terminals. An off bank bit was held at vdd through its resistors while its MIM capacitor coupled the tank's swing onto it, so the switch's gate-drain voltage and its pull-downs' drain-source voltage reached vdd plus the swing. The top varactor group, biased at vdd and coupled to the tank through five times its oxide, put its gate 2.0 V above vctrl at the bottom of the window. No bench looked at device voltages.

The oscillator, converter and output buffer benches now save every node of their MOS devices and report the largest voltage between any two terminals over each run (model/rating.py), and the device_voltage row holds it to 1.95 V. Before the change, runs of the oscillator bench on the schematic (`python3 -m bench.vco` with the corner's header from `signoff sim`, at commit f875bd3 with the measurement added) gave:

| Corner | Largest | Device and terminals | Top varactor group |
|---|---|---|---|
| tt | 2.284 V | xsw3a, gate to source, band 0 | |
| ss | 2.096 V | xsw3a, gate to source, band 0 | |
| ff | 2.454 V | xsw0, drain to body, band 0 to 1 | 2.006 V, gate to drain |

## Fix

An off bit now sits at vdd/2 between two equal resistors, one to its inverter's output and one to vss, each twice the old resistor, so a bit still settles in about 5 ns. Its nodes then swing between 0.49 and 1.40 V at ff (band 0, vctrl at the window's bottom). The pair draws up to 72 µA a side while the bit is off, 0.5 mW at band 0 and none at band 15, and the two larger bits' pull-up pfets are wider to carry it.

The top group's coupling capacitor falls from 1.6 pF to 0.69 pF and the varactor widens from 75 to 105 µm, so its gate swings 0.57 of the tank, and it is biased at 0.95 vdd. Each change of the top group moved the oscillator gain at the lock points, which the kvco_high row holds to 70 MHz/V at tt. Table runs of the oscillator bench at tt:

| Top group | Low and mid groups | Gain at the lock points (MHz/V) | Largest gain of any band in the window |
|---|---|---|---|
| before the change | 0.42 and 0.69 vdd | 62.4 to 64.2 | 82.1 (band 0) |
| 0.9 vdd, 1.6 pF | 0.42 and 0.69 vdd | 75.3 to 88.2 | 96.4 |
| 0.95 vdd, 0.69 pF | 0.42 and 0.69 vdd | 61.0 to 70.9 | 79.7 |
| 0.95 vdd, 0.69 pF | the same, 7% narrower | 59.0 to 67.0 | 76.2 |
| 0.95 vdd, 0.69 pF | 0.38 and 0.72 vdd | 54.0 to 61.8 | 69.9 |

The last row is the design. The gain before the change met its row only where the lock points happened to fall, because the 2.46 GHz target lay 22 mV below vsearch in band 5, and band 4 at 0.83 V gives 71 MHz/V. Spreading the low and mid groups flattens the gain so that no band exceeds 70 MHz/V anywhere in the window at tt. The same runs gave a tuning ratio of 2.28, 2.14 and 2.27 at tt, ss and ff against 2, and the even-harmonic ripple fell from 6.28, 3.70 and 9.40 mV to 5.17, 3.06 and 7.70 mV, because the top group's gate now swings less.

The converter's edges also overshot, which the note on the converter's rail covers. After both changes the oscillator bench gives:

| Corner | Oscillator | Converter | Output buffer |
|---|---|---|---|
| tt | 1.847 V | 1.82 V | 1.801 V |
| ss | 1.765 V | 1.74 V | 1.710 V |
| ff | 1.927 V | 1.921 V | 1.896 V |

The oscillator's largest at ff is the inverter pfet of bit 2 (drain to source) for about 20 ps while the bit turns off, when its nodes are pulled below ground by the tank's swing before the resistors lift them and drag the inverter's output 37 mV below vss. Its bank switch reads 1.917 V (drain to gate) and the top varactor 1.773 V. In that same step the junction of bit 0 is forward biased by up to 0.67 V for under a nanosecond, which the junction forward bias figure prints. With the bit held, every junction stays reversed.
