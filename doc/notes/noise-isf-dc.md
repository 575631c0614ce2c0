# The kicks' DC part understated the up-conversion of flicker noise

A kick into one tank node leaves a fast phase step, which the extraction reads, and then a slow drift of a few percent of the step over tens of nanoseconds while the bias nodes of the varactors and the tail settle. The drift has the same sign at every phase, so it belongs to the DC part of the sensitivity, which is the part that up-converts flicker noise. Two runs of the oscillator with one 10 fC kick each, followed for 35 ns at tt, drifted by a further 8 and 11 fs after the first 2 ns, in the same direction at both phases. That is about 6% of the largest step.

The DC part for flicker is therefore read statically, from a 90 µA step of current drawn from the tail node after the kicks. A current drawn from the tail is drawn from the tank, so the frequency change over the step gives the DC part directly. At tt this is 6.1e10 rad/C against 2.4e10 rad/C from the kicks, a ratio of 2.6. A separate pair of runs that raised the tail mirror's input by 5 µA (150 µA of tail current) lowered the frequency by 1.65 MHz, which gives 6.9e10 rad/C, a ratio of 2.9. The kicks' own DC part is still used for white noise, where it is a small share.

The step is read 10 ns after it is applied, against the cycles just before it. The oscillator's own drift over that time is left in the figure. Moving the step from 80 ns to 109 ns after start-up changed the ratio from 2.67 to 2.48 at tt, so the DC part is known to about 7%.
