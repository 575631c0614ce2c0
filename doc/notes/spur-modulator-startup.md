# The modulator's start-up left the pump's curve

The first cycle-by-cycle spur runs stopped at N.f = 23.9995 with a lateness of 1.67 ns, outside the ±1.5 ns over which the pump's charge against phase is measured. The run started at the first edge after reset with the oscillator on the average ratio, while the modulator's pipeline holds y at 0 for its first edges. Near 1 - LSB the average ratio asks for almost one VCO cycle more on every edge, so the divider phase fell to -4.9 VCO cycles (2 ns) before the first carry reached y.

Every spur run now starts eight edges into the sequence, where the divider phase stays within ±2 VCO cycles of the ideal ratio.
