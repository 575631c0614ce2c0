# VCO: ripple and ripple shift above their rows at tt, ff and three crossings

The oscillator bench at commit 4609a25 gives vco_ripple_shift of 121.3 ppm at tt, 78.2 ppm at ss and 181.4 ppm at ff, against the 100 ppm row and the 52.1, 25.3 and 69.4 ppm recorded in the note on the control ripple. At ff the ripple reads 10.13 mV against its 8 mV row. The crossings give 104.8 ppm (ff, 1.71 V, 105 C), 121.3 ppm (ff with high passives) and 103.5 ppm (ss with low passives), and 93.3 ppm at ss and -40 C, where the ripple itself reads 9.36 mV against its 8 mV row. The worst shift is at the lower reference level, at band 0 in most runs.

The same bench at tt with the oscillator of commit defff5c, before its tail mirror was filtered and its tail lengthened, gives 4.42 mV and 52.1 ppm, the figures of that note. The rise came with the filtered tail of commit 909a01d, which also put 10 pF on the tail node.

In every run the filter-driven oscillator settles 1.6 to 4.7 mV above the level of the ideal source, and the bench takes that offset out with the table's gain before it compares the two. At tt the correction is about 100 ppm, close to the shift itself, so a small error of the fitted gain at that point moves the figure by tens of ppm. The ripple alone, 6.9 mV at tt and 12.5 ppm/mV, accounts for about 86 ppm.

The oscillator has not been changed for this yet. The crossings are listed as open, and vco_ripple_shift (tt and ff) and vco_ripple (ff) fail at the sign-off corners until it is.
