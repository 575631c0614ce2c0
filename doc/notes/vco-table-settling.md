# VCO bench: the table was read before the oscillator settled

The oscillator table sets the loop's preset band and control voltage, the oscillator gain, the pump table, the search model and the logic bench's oscillator. Each control level's run read its first band 25 ns after the start and every band 8.5 ns after its step, and the loop bench's single-band runs read their band at 25 ns. The free oscillator of the loop's transistor run then stood 436, 349 and 430 ppm fast of the locked frequency at tt, ss and ff (loop_free_offset_ppm in the CI run at commit 1ec4536), nearly a third of the band search's 0.15% resolution.

## What settles

Band 6 held at the middle level at tt rises by about 420 ppm over the first 100 ns after the start, with a time constant near 22 ns. As the swing builds, the tail node's mean rises by about 180 mV, and the tail device's gate-drain capacitance lifts its gate by 3 mV. The gate then relaxes through the start-up bypass and the diode. The varactor gates and their bias dividers move with it. Halving the varactors' bias resistors took the time constant to 19 ns, removing the gate's 5 pF capacitor also to 19 ns, and both to 14 ns, at the cost of tank Q and of the gate filter, so neither was kept.

After a band step the bank node of a bit that turns off charges through its resistors in about 5 ns, and a step that moves the swing far carries a tail with the same 20 ns as the start-up. Runs of one band step from a settled start gave, at the middle level:

| Step | Corner | 2.5 ns after | 10 ns after | 20 ns after |
|---|---|---|---|---|
| band 14 to 10 (bit 2 off) | tt | -314 ppm | -43 ppm | +5 ppm |
| band 10 to 14 (bit 2 on) | tt | -27 ppm | -6 ppm | 0 ppm |
| band 3 to 2 (bit 0 off) | tt | -71 ppm | +10 ppm | +19 ppm |
| band 4 to 12 (bit 3 on) | tt | -207 ppm | -48 ppm | -28 ppm |
| band 4 to 12 (bit 3 on) | ff | -534 ppm | -135 ppm | -68 ppm |

The start-up bypass opened near 230 ns at ff, inside a longer run, and the frequency jumped by up to 50 ppm as it did.

## Fix

Each level's run now reads its first band 100 ns after the start, waits 8.5 ns after a step of bit 0 or 1, 15 ns after bit 2 and 40 ns after bit 3, and lasts 312 ns. The bypass delay's capacitor doubles to 4 pF, so the bypass opens at 468 ns at ff and 914 ns at ss (`make vco-startup`), after every run of the oscillator bench. The loop bench's single-band runs read their band from 100 ns, and take the bias block's currents from the operating point as the table does, which moved a band by 3 ppm when it was introduced.

Every band was then held still at the middle level for 300 ns in runs of its own and compared with the table at the held run's control voltage, with the oscillator of commit 3d12468:

| Corner | Largest difference | Band | Range over the 16 bands |
|---|---|---|---|
| tt | -65 ppm | 3 | -65 to +1 ppm |
| ff | -85 ppm | 3 | -85 to +58 ppm |

Band 3 is read 22 ns after the first window, while the start-up's tail and two band steps still settle. The bench now holds band 3 at the middle level for 200 ns at every corner, and the vco_table_error row holds the table within 100 ppm of it. Reading every band within 20 ppm would need 50 ns or more after each step, which would make the table three times as long.

The loop's transistor run, with its preset from the new single-band runs, then read loop_free_offset_ppm of +18.6, -49.4 and +84.3 at tt, ss and ff (the loop bench's block part and transistor run, on the schematic, with the pump table of commit f875bd3), against the row's 100 ppm. The same runs pulled the 100 ps start by 1.43, 1.14 and 1.75 ps in ten cycles (loop_correction_ps, at least 1).

The oscillator bench takes about 320 CPU seconds a corner under a load of 5, against about 180 s before, of which 105 s is the longer table and 35 s the held band.
