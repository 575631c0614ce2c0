# Gear mismatch at the window's top at ss

With the replica following gear, the pump bench gave a gear mismatch of 1.41% at tt and 1.11% at ff, but 2.95% at ss. The worst point was code 15 with out at vdd - 0.35 V, where the up current fell short. rep settled 13 mV below out there, because the replica amplifier's lvt pair must sit a gate voltage above out and its tail was left with about 30 mV. In gear the sources need vbp to fall to 0.55 V, so the weak amplifier left a larger error than in normal mode, where the worst mismatch was 0.52%.

Two changes bring it inside 2%. The gear switches are now pairs of fingers of the replica's width, which gave 2.52% at ss, and the amplifier's pair is 32 um wide in four fingers, which lowers its gate voltage. A tail of twice the width or half the length did not help (1.97% and 1.98%), and a pair and load of twice the length made it worse (2.60%). The worst gear mismatch is now 0.63% at tt, 1.99% at ss and 0.39% at ff, which leaves ss almost no margin. The crossings at ss and -40 C and at ff, 1.71 V and 105 C still miss (see cp-crossings.md).
