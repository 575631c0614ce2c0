# Thermal noise that reaches the tail at low offsets only

The oscillator's noise step took white noise from each generator's density at the carrier and slow noise from the flicker generators alone. A thermal generator whose path to the tank is filtered at the carrier but open at low offsets was therefore lost. The bias block's devices and resistors are such generators behind the tail mirror's gate capacitor, and so is the resistor of the tail's gate filter. On the first landing's oscillator at tt, their low-offset density was about a tenth of the flicker's at 240 kHz and half of it at 2.4 MHz, and L(1 MHz) read -101.3 dBc/Hz without them and -100.0 dBc/Hz with them. With a 2 Mohm gate filter, the filter resistor's low-offset part at 240 kHz was three times the tail's flicker.

Every generator now adds a slow part, which for flicker is its whole density at the two low frequencies and for thermal noise is the part of its density there that exceeds its density at the carrier. The slow parts are weighted and summed as flicker was. A white generator adds nothing, and one seen at the carrier keeps its white term.
