# Pump matching and steps at the crossings

The pump bench was run once at the crossings of the detector and pump: ss at 1.71 V and -40 C, ff at 1.71 V and 105 C, ss with res and cap low, and ff with res and cap high. The last two give the same figures as ss and ff. The other two miss rows that hold at tt, ss and ff.

At ss and -40 C the gear mismatch is 6.46% at code 15 with out at vdd - 0.35 V. rep settles 41 mV below out there, because the replica amplifier's tail has no voltage left at all (at = vdd). The lvt pair's threshold rises in the cold, and its gate must sit above out. Normal mode holds 0.47%. The previous circuit (fin11 in cp-linearity.md), before the pair was widened, gave 9.89% in gear there.

At ff, 1.71 V and 105 C the gear mismatch is 10.2% at code 15 with out at 0.35 V, where up runs high. Near 0.35 V the amplifier's output can rise only to about out plus the pair's source-gate voltage (vbp 0.78 V against 0.80 V at the tail), and in gear the sources need more, so rep settles 111 mV above out. The wider pair that holds ss at the window's top lowers that voltage, so the two ends pull the pair's width in opposite directions. The previous circuit gave 9.65% there. The step from code 3 to code 4 is also 4.5% short of the geometric ratio there, against 3%, which is the switched finger group of the second mirror's input (icp2). The previous circuit gave the same 4.5%.

Neither is mended. Both need an amplifier whose input works at both ends of the window (a complementary pair, for example), and a new look at the icp2 segment at low supply and high temperature. They are listed with the crossings.
