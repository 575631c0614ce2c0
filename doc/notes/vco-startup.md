# VCO: settling after enable with the control through the filter

The start-up deck enables the oscillator at band 8 with vctrl preset to vdd/2 through the filter, hold off, and runs for 1.1 us. It reads the frequency over 20 ns windows and gives the time from enable until it stays within 10 ppm of the mean over the last 50 ns (vco_startup_ns). Over the last 100 ns the frequency must hold within 3 ppm of that mean, or the measurement fails. A tail of a few ppm is still there at that point, so the figure moves by a few tens of ns with the run's length.

The deck also gives the time at which the start-up bypass of the tail's gate filter opens (vco_bypass_open_ns), and the time from enable from which the gate, averaged over 10 ns windows, stays within 0.05 mV of the diode to the end of the run (vco_gate_settle_ns). vco_gate_hold_ns is the rest of the run after that, and vco_gate_offset_uv the gate's offset over the last window. A gate outside 0.05 mV at the end of the run fails the measurement.

`make vco-startup CORNER=tt` runs the deck with the header and cells of the last blocks bench at that corner. It is not part of the blocks bench, and no row reads its figures.

## Figures

Oscillator with the 2.4 mA tail and the split fixed capacitor, schematic, `make vco-startup` after the blocks bench at each corner:

| Corner | vco_startup_ns | vco_bypass_open_ns | vco_gate_settle_ns | vco_gate_hold_ns | vco_gate_offset_uv | CPU |
|---|---|---|---|---|---|---|
| tt | 750 | 333 | 353 | 746 | 3 | 138 s |
| ss | 750 | 467 | 487 | 612 | -39 | 178 s |
| ff | 685 | 239 | 249 | 850 | -27 | 192 s |

The latest start is 750 ns (tt and ss), so a transistor run that starts the oscillator from enable with hold off can take its figures from 800 ns after enable. At ss the gate, averaged over 10 ns, moves away from the diode by about 85 uV/us after the bypass opens and would leave the 0.05 mV band near 1.25 us, beyond the run. At tt and ff it stays within 30 uV to the end of the run. The note on the filtered tail gate's drift gives the cause.

## History

The first version of the oscillator took 890 ns at tt in a 1.5 us run, and 980 ns once 5 pF against the control ripple was added. When the tail turns on, the tank's common mode falls from vdd to about 1.09 V. Through the coupling capacitors this drags the varactor gates down by half a volt and pulls their bias ladder (then 40 kohm with 2 pF on each tap) with them, and the ladder took about 100 ns to recover. While the gates are displaced, the varactors move vctrl, and charge passes through R3 onto C2. That charge then leaks on through R1 into C1 with a time constant of R1 (C2 + C3), 146 ns with C3 of 1.5 pF and 264 ns with 7.5 pF, so the pump node stays 2 to 6 mV off for several hundred nanoseconds.

The ladder is now 10 kohm in all (180 uA) and each gate's bias resistor 10 kohm, so the gates recover in about 13 ns and less charge reaches C2. With that ladder and the 3 mA tail without the gate filter, the oscillator bench gave 720 ns at tt, 735 ns at ss and 665 ns at ff, and 835 ns at ss with 1.71 V and -40 C. The rest is the filter's own time constant, which only a smaller C2 or C3 would shorten. With hold on for the first 300 ns, as the sequencer starts the oscillator, the hold switches take that charge, and in one run of the same deck at tt the frequency was within 10 ppm 310 ns after enable.
