# Loop: the transistor deck stepped coarser than the oscillator bench

The transistor deck stepped at a fiftieth of the locked VCO period (8.19 ps), while the oscillator bench that gives the preset steps at 7 ps. Trapezoidal integration slows an LC oscillator by about (2πfh)²/12, which is 1317 ppm at 8.19 ps and 962 ppm at 7 ps near 2.43 GHz. In two runs of the same oscillator deck at tt (band 6, vctrl at the preset, ideal bias, started from the operating point) that differed only in the step, the oscillator at 8.19 ps ran 353 ppm slower than at 7 ps.

The oscillator bench now holds its step as a constant, and the transistor runs of the loop bench and `make loop-whole` step at the same 7 ps. That is 58 steps a cycle at the locked frequency. Two 400 ns runs of the transistor deck with the pump off at tt took 541 s at 8.19 ps and 631 s at 7 ps. The loop bench's transistor run took 6.6 CPU minutes at tt and 8.0 at ss, against 6.7 and 5.6 before.
