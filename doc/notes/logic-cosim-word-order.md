# Co-simulation wrapper: the word's fields were swapped

The first smoke test of rtl/logic_cosim.sv raced every band as fast and ended the search at band 15 for a 2.40 GHz target. The wrapper took {frac, nint} from the input vector as one 29-bit field and wrote it as {nint, frac}, so the logic was programmed with Nint 0. The wrapper now takes nint from din[7:3] and frac from din[31:8] by name, and the search found band 9 of the smoke test's linear oscillator.
