# VCO: settling after enable with the control through the filter

The oscillator bench's start-up deck enables the oscillator at band 8 with vctrl preset to vdd/2 through the filter, hold off. It reads the frequency over 20 ns windows and gives the time from enable until it stays within 10 ppm of the mean over the last 50 ns of a 1.1 us run (vco_startup_ns). Over the last 100 ns the frequency must hold within 3 ppm of that mean, or the bench fails. A tail of a few ppm is still there at that point, so the figure moves by a few tens of ns with the run's length. The first version of the oscillator took 890 ns at tt in a 1.5 us run, and 980 ns once 5 pF against the control ripple was added.

When the tail turns on, the tank's common mode falls from vdd to about 1.09 V. Through the coupling capacitors this drags the varactor gates down by half a volt and pulls their bias ladder (40 kohm with 2 pF on each tap) with them, and the ladder took about 100 ns to recover. While the gates are displaced, the varactors move vctrl, and charge passes through R3 onto C2. That charge then leaks on through R1 into C1 with a time constant of R1 (C2 + C3), 146 ns with C3 of 1.5 pF and 264 ns with 7.5 pF, so the pump node stays 2 to 6 mV off for several hundred nanoseconds.

The ladder is now 10 kohm in all (180 uA) and each gate's bias resistor 10 kohm, so the gates recover in about 13 ns and less charge reaches C2. The swing at band 15 falls by 1.5% for it, and the oscillator draws 0.24 mW more at tt. The oscillator bench on the schematic gives:

| Corner | vco_startup_ns |
|---|---|
| tt | 720 |
| ss | 735 |
| ff | 665 |
| ss, 1.71 V, -40 C | 835 |
| ff, 1.71 V, 105 C | 605 |

The rest is the filter's own time constant, which only a smaller C2 or C3 would shorten. With hold on for the first 300 ns, as the sequencer starts the oscillator, the hold switches take that charge, and in one run of the same deck at tt the frequency was within 10 ppm 310 ns after enable.
