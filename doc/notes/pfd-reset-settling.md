# Reset overlap at ff shorter than the pump's settling at ss

The detector's reset overlap was lengthened to the pump's settling, and it tracks the switches over the corners. Its row needs one minimum for every corner, though, and the overlap at ff (394 ps) was shorter than the settling the switches need at ss (411 ps). The switches settle in 214 ps at ff, so the curve there was straight (0.074 fC), but the row could not hold.

The gate loads of the reset delay (xrc1 to xrc3) were widened from 2.2 to 3.1 um. The overlap is now 423 ps at ff, 525 ps at tt and 659 ps at ss, and 713 ps at ss and -40 C, the longest of the crossings.
