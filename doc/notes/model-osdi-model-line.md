# An OSDI model line that lost its first parameter

In the first lock runs at ss, every band raced slow and calibration failed at 2.40 GHz. The banded oscillator switched between 0 and 1.8 V although the corner's supply is 1.71 V, so the divider's bridge, whose threshold is half the supply, missed most of its edges. The model line was written as `vcoband(vdd=1.71 ...)`, and ngspice 45 ignores the first parameter of an OSDI model when it follows the opening parenthesis with no space (`showmod` reads the default). The line is now written without parentheses, as model/loop.cir writes its own, and the oscillator's test runs at 1.71 V and checks the clock's swing.
