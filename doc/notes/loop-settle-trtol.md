# Loop: truncation tolerance of the settling run

With the phase-counting divider model in place, the settling run still took about 29,000 time points a microsecond at tt, nearly all of them in runs of 5 to 20 ps steps for about a nanosecond after each edge of the reference, div and divclk. Raising trtol from 7 to 14 or 50 in `.options` left every time point unchanged. The cause is that ngspice lowers trtol to 1 for the whole circuit as soon as the deck holds any XSPICE device, and prints "Reducing trtol to 1 for xspice 'A' devices". The modulator's bridges are such devices, so every settling run so far, and every earlier trial of trtol on it, ran at 1. The same deck with the modulator replaced by fixed sources and no XSPICE device took the same 1,639 time points over its first 100 ns at trtol=1 as the deck with a single bridge.

`set xtrtol=7` in the control section restores the default. Over 2 µs at tt it cut the time points a microsecond from 29,700 to 20,600, but the corrected error then moved from the run at trtol=1 by up to 1.7 ps, and by up to 2.5 ps at xtrtol=3, against about 1 ps allowed between the settling deck and its predecessor. At xtrtol=14 it ended 18 ps away. The settling deck therefore keeps trtol at 1.

At trtol=7 the steps no longer resolved every edge by themselves. A behavioural source with tanh edges was stepped over, which placed reference edges up to 300 ps from where they belong, and the loop slipped half a reference period within a microsecond. The reference is therefore a Verilog-A module that bounds the step across its edges, and the divider model places its own time points around each edge of div and divclk.

The settling deck has since lost its XSPICE devices and sets trtol=1.5 with device bypass in its own options, for the reasons given in the note on the settling run's CPU time.
