# Brace expressions inside a behavioural source

In the first lock runs the pump delivered about ten times its current in gear. ngspice pastes a brace expression into the expression of a B source as text, without parentheses, so `v(x)/{vdd*vdd*vdd}` divided by vdd once and multiplied by it twice, and `v(mode)*{gearratio-1}` subtracted 1 after the product. Every brace expression in a behavioural source of model/lockloop.cir is now wrapped in parentheses, and the expression of the gear current was checked in a small deck against a hand calculation.
