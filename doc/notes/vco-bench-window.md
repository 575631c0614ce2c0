# VCO bench: a short window 8 ns after each band step read the table up to 93 ppm low

The oscillator table reads every band over a window after its band step, and each control level is one transient through all 16 codes. With the window cut from 5 ns to 2.5 ns and left 8 ns after each step, a level's run fell from 225 ns to 185 ns, but the table at ss read band 12 at the lowest level 93 ppm below the 5 ns window of commit 7fc7921, against the 100 ppm that a cheaper measurement may move it. At tt the same form moved the table by up to 53 ppm.

After a band step the frequency still moves through the 5 ns window, most of all after the steps of the two upper bits (bands 10 and 12), so a shorter window reads a different mean. Windows of 2.5 ns cut from the 5 ns runs of 7fc7921 show this against the 5 ns read:

| Window after the step | Largest change, tt | Largest change, ss |
|---|---|---|
| 8 to 10.5 ns | -45 ppm | -66 ppm |
| 8.5 to 11 ns | -28 ppm | -34 ppm |
| 9 to 11.5 ns | -7 ppm | +31 ppm |

The window now starts 8.5 ns after each step, so a level's run lasts 192.6 ns, and the table stands within 39 ppm of 7fc7921 at tt, 43 ppm at ss and 28 ppm at ff (blocks runs at e44f306). The settling time itself cannot shrink. With the 5 ns window 6 ns after each step, band 10 read 67 to 78 ppm low at tt.

The start of 25 ns stays too. Held at band 6 and level 3 at tt, the oscillator's frequency rises by about 360 ppm between 25 ns and 110 ns after the start, with a time constant of about 23 ns, while the varactor gates settle behind their coupling capacitors. Over the windows in which the table reads bands 0, 1 and 3, that held band stood 361, 229 and 142 ppm below its settled frequency, so the table's first bands carry a similar offset, and a shorter start or less time before the early bands would move them by more than the tolerance.
