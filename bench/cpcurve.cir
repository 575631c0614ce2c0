detector and pump: net charge per reference cycle against divider lateness, normal mode and gear
.param gear_on=0

vdd vdd 0 {vdd}
ibias vdd ibias 10u

* reference through 50 ohm, 200 ps from 10 to 90%
vref refsrc 0 pulse(0 {vdd} 2n 250p 250p 4.75n 10n)
rref refsrc ref_in 50

* divider edges, one lateness a cycle, and the time grid around the edges
.include cpcurve-edges.spice
rdiv divsrc div 200

* pump code 5, enabled from the operating point
* enabled during the run, gear recovered only a third of its error each cycle at ss and was still
* 1 fC off after 14 cycles
vicp3 icp3 0 0
vicp2 icp2 0 {vdd}
vicp1 icp1 0 0
vicp0 icp0 0 {vdd}
vgear gear 0 {gear_on*vdd}
ven en 0 {vdd}

xpfd ref_in div up upb dn dnb refclk vdd 0 pfd
xcp up upb dn dnb icp3 icp2 icp1 icp0 gear en ibias out vdd 0 cp

* out held at mid supply through the filter's c2, so the source reads the charge
vout hold 0 {vdd/2}
rhold hold out 50
chold out 0 6p
crefclk refclk 0 70f

* trtol=1 because the default lets stiff nodes of the detector ring at ss and moves the charge by 0.3 fC
.option trtol=1

.control
foreach gear 0 1
  alterparam gear_on = $gear
  reset
  tran 10p $&stop 0 $&maxstep
  rusage traniter tranpoints
  write cpcurve-{$gear}.raw v(vdd) v(ref_in) v(div) i(vout)
end
.endc
.end
