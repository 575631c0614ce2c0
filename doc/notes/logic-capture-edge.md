# Gray capture on the rising refclk edge gave no false slip in the bench

The planned logic fault was the divider count captured on the rising refclk edge. In the pattern cases it gave no slip over 100,000 cycles at 24.6 or near an integer. The count changes on divclk, 1.4 VCO periods and a flop delay after the divider edge, while the modulator placed the divider edge no earlier than 0.73 ns before the reference edge, so the count never moved before the rising edge that sampled it. The margin is a few hundred picoseconds and shrinks with a faster flop or a divclk tap closer to the divider edge, so the falling-edge capture stays. The planted fault is instead a write of Nint that transfers the word on its own, which the integer_step case catches.
