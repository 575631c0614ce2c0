# The end bands' capture range ran to the window's edge

The first bandwidth figures took band 15's capture range from the bottom of the matched window (0.35 V) to vsearch, because band 15 takes every target below band 14. At tt the oscillator's gain there is 38 MHz/V against 54 MHz/V in the middle of the range, so the bandwidth would have been judged at 2.197 GHz, a lock point that no target inside 2.34 to 2.46 GHz reaches.

An end band now reaches to the output range's edge when the range needs it, and otherwise one band step beyond its neighbour, as an interior band does. Band 0 is treated alike above vsearch. Both ends are still cut at the matched window.
