# Filter: hold settling from the bias, and the pump node

The filter bench now takes vpre from the bias block and steps the selection as the sequencer does: hold from power-up onto vsearch with the filter discharged, then vsearch to vref, vref to vsearch, vsearch to each edge and each edge back to vref, one step a microsecond, and finally the release onto vref. The oscillator, held off, loads vctrl as in the loop.

With only vctrl and the R1-C1 node held, the pump node (C2, 6.7 pF at ss) charged through R1 and R3 with a time constant near 100 ns and pulled vctrl through R3. Power-up to vsearch then took 518 ns at ss to settle within 1 mV. A third hold switch, of the size of the one on vctrl, now ties the pump node to vpre as well. The same step takes 380 ns at ss, and every step of the sequence settles within 291 ns at tt, 380 ns at ss and 192 ns at ff in the filter bench on the schematic. The release step stays at 3.4 to 4.4 mV.
