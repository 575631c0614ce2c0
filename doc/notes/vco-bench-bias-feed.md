# VCO bench: ideal bias currents put the table off the oscillator in the loop

The oscillator bench fed the oscillator, the converter and the output buffer from ideal currents of 100, 50 and 50 µA, while in the loop they come from the bias block. The bias block's currents follow its core resistor and threshold, so the oscillator's 100 µA reads 98.4 µA at tt, 82.3 µA at ss and 118.7 µA at ff. The oscillator's frequency moves by 100 to 130 ppm for each percent of tail current, through the swing, so the table and the loop disagreed by 208 ppm at tt and by 1750 ppm at ss.

Runs of a single-band oscillator deck at the preset band and vctrl, started from the operating point with 7 ps steps, gave:

| Corner | Tank swing, ideal currents | Tank swing, bias block | Frequency with the bias block |
|---|---|---|---|
| tt | 0.890 V | 0.876 V | 208 ppm higher |
| ss | 0.871 V | 0.712 V | 1750 ppm higher |

The oscillator bench now takes its three currents from the bias block, with en high and the selector as the loop sets it, and the pump's output of the bias block loads a diode like the pump's own. The table, the preset and the gain that the loop bench and the model read are those of the oscillator as the loop feeds it.

With the bias block in the bench, `signoff sim blocks` on the schematic gave these oscillator rows:

| Row | tt | ss | ff |
|---|---|---|---|
| range_low (GHz) | 2.190 | 2.088 | 2.300 |
| range_high (GHz) | 2.622 | 2.514 | 2.731 |
| band_overlap (%) | 61.4 | 56.3 | 63.0 |
| band_tuning | 2.49 | 2.21 | 2.62 |
| kvco_low (MHz/V) | 62.4 | 66.1 | 51.8 |
| kvco_high (MHz/V) | 64.3 | 69.7 | 67.1 |
| vco_ripple (mV) | 6.28 | 3.70 | 9.40 (unmet) |
| vco_ripple_shift (ppm) | 49.4 | 25.8 | 66.2 |

The ripple row is missed at ff. The 19% of extra tail current raises the swing, and the even harmonic on vctrl grows with it, as it did with the earlier 3 mA tail. The frequency shift that the ripple row stands for still meets its own row at ff. The oscillator has not been changed for this. Two rows now hold little margin at ss, kvco_high (69.7 against 70 MHz/V) and the bandwidth (0.287 against 0.28 MHz). The lock time at tt rose from 16.6 to 18.0 µs, with the 2.46 GHz target now the slowest.

## Currents from the operating point

The bias block is static, so the table's transient runs now carry its three currents as ideal sources (the feed_static instance of the deck). An operating point of the same deck with the block in place (feed_block) gives them first, 98.14, 49.18 and 49.18 µA at tt. The block's 45 devices took 29% of the CPU time of every step, and without them band 6 at level 3 at tt read 3 ppm lower 20 to 30 ns after the start. The kicked oscillator of the noise budget takes its currents the same way. The held-tank noise runs keep the block, because its noise is part of the oscillator's, and so do the loop bench's single-band runs, from which its transistor runs are set.

A first form chose between the two feeds with ngspice's .if in the deck. With an .if anywhere in the deck, ngspice evaluates the kit's model parameters before the corner files define them, and the run stopped on "Undefined parameter [rrdl]". The feed is therefore a subcircuit instance that bench/vco.py writes into an include.
