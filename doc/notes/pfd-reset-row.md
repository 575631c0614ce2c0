# PFD: reset pulse outside the pfd_reset row at every corner

The detector bench at commit 4609a25 gives a reset pulse of 489 ps at tt, 614 ps at ss and 394 ps at ff, and 394 to 668 ps at the four crossings, the longest at ss and -40 C. The row pfd_reset still holds it to 150 to 250 ps, which was written for the first detector, and an earlier run of that detector read 293 ps at ss and -40 C. The reset delay has since been lengthened so that the pump settles before its switches open, which the pump's charge against phase (cp_curve_bend_fc and cp_gear_curve_bend_fc, 0.1 fC) now bounds.

The row must be restated from that curve before the reset can be judged at any corner. Until then it is listed as open with the crossings.
