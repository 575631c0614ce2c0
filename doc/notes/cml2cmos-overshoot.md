# Converter: edges past the 1.95 V rating at ff, and no margin when slow and cold

Every edge of the converter's inverter chain overshoots its supply by about 3.5% as the next edge arrives through the gate-drain capacitance. At ff and 1.89 V the lightly loaded outb reached 1.968 V in the converter bench, drain to source of its output nfet. A 28 fF dummy on outb, equal to the divider's load on out, brought it to 1.954 V, where the second inverter's outputs then peaked. Resizing one stage moved the peak to another.

The chain also had no margin at the slow and cold crossing (ss, 1.71 V, -40 C) in the bench's small-swing case at 3.15 GHz. There the first inverter swung only 0.13 to 1.32 V, and an estimated wire load of 1 fF on its output and 2 fF on the second's, which a layout will add, gave a duty of 60% and 79% of the swing. Every change that cut the overshoot at ff made the crossing worse. Converter bench runs on the schematic, with the dummy on outb:

| Change | ff, largest | slow and cold, duty and swing |
|---|---|---|
| none | 1.954 V | 46.3%, 90.7% |
| wire loads | 1.948 V | 60.3%, 78.6% |
| wire loads and a 31 ohm rail resistor with 2 pF | 1.934 V | 71.4%, 62.1% |
| second inverter 1/2 um | 1.942 V | 46.7%, 87.0% |
| output inverter 5/10 um, second 2/4 um | 1.952 V | 54.0%, 97.3% |
| the same with the wire loads | 1.949 V | 72.5%, 65.0% |
| nfets lvt in the chain | 1.940 V | 42.3%, 93.6% |
| four inverters in the chain | 1.951 to 1.967 V | 41.6 to 42% at the large drive |

A larger swing from the input stage (4k loads, or a 450 µA tail) left the crossing's swing near 90%, because the chain was the limit.

## Fix

The inverters now run from their own rail, fed through 54 ohm of res_high_po and decoupled by 2.4 pF, which sits 42 to 78 mV below vdd with the corner. Every nfet of the chain is lvt, so that at the slow and cold crossing the self-biased first inverter has the overdrive to amplify at 3.15 GHz and the three switching points track each other. The first inverter grows from 2/4 to 3.5/7 µm with a 75 fF coupling capacitor, the second from 1.5/3 to 2.5/5 µm, and the output inverter from 4/8 to 5/13 µm, whose pfet sets the duty's centre between hot and cold. The internal nodes carry their wire loads. The input stage is unchanged, so the tank sees the same load.

Converter bench runs of the final circuit, schematic with wire loads:

| Corner | Duty | Swing | Largest device voltage |
|---|---|---|---|
| tt | 48.81% | 100.0% | 1.821 V |
| ss | 52.85% | 98.3% | 1.737 V |
| ff | 47.08% | 100.4% | 1.916 V |
| ss, 1.71 V, -40 C | 47.21% | 98.5% | 1.741 V |
| ff, 1.71 V, 105 C | 51.27% | 99.5% | 1.723 V |
| ff, passives high | 47.63% | 99.2% | 1.900 V |
| ss, passives low | 53.08% | 99.9% | 1.738 V |

With the wire loads tripled the crossings still pass (52.7% and 98.1% slow and cold). In the oscillator bench at ff the converter's largest is 1.921 V. Its power rises from 1.83 to 2.20 mW at tt and from 2.14 to 2.63 mW at ff. The output's high level sits about 50 mV under vdd, which the divider's first cell takes in the loop's transistor runs.
