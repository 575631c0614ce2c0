pump alone: current at every code, matching over the window, power
.param code=7 gear_on=0 upv=1 dnv=0 atmid=0 enable=1 single=-1 gears=2
.csparam single={single}
.csparam gears={gears}

vdd vdd 0 {vdd}
ibias vdd ibias 10u

* static switch inputs, each with its complement
vup up 0 {upv*vdd}
vupb upb 0 {(1-upv)*vdd}
vdn dn 0 {dnv*vdd}
vdnb dnb 0 {(1-dnv)*vdd}

* code bits, icp3 the msb
vicp3 icp3 0 {vdd*floor(code/8)}
vicp2 icp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}
vgear gear 0 {gear_on*vdd}
ven en 0 {enable*vdd}

* the filter holds out, here a source ramped slowly over the window
* a slow transient ramp replaces a dc sweep, whose every point needed gmin stepping
vout out 0 pwl(0 {0.35+atmid*(vdd/2-0.35)} 1u {0.35+atmid*(vdd/2-0.35)} 41u {vdd-0.35})
xcp up upb dn dnb icp3 icp2 icp1 icp0 gear en ibias out vdd 0 cp

.control

* both directions over the window at every code, or at one, with gear off and, unless gears is 1, on
foreach gear 0 1
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if ((single < 0) | (single = $code)) & ($gear < gears)
      alterparam code = $code
      alterparam gear_on = $gear
      alterparam upv = 1
      alterparam dnv = 0
      reset
      tran 0.2u 41u 0 0.4u
      write cp-up-{$gear}-{$code}.raw v(out) i(vout)
      alterparam upv = 0
      alterparam dnv = 1
      reset
      tran 0.2u 41u 0 0.4u
      write cp-dn-{$gear}-{$code}.raw v(out) i(vout)
    end
  end
end

* idle at code 7, both currents steered to dump as in lock, out at mid supply
alterparam code = 7
alterparam gear_on = 0
alterparam upv = 0
alterparam dnv = 0
alterparam atmid = 1
reset
op
write cp-idle.raw i(vdd) v(vdd)

* disabled, with up and then dn asserted: out must see no current
alterparam enable = 0
alterparam upv = 1
reset
op
write cp-off-up.raw i(vout)
alterparam upv = 0
alterparam dnv = 1
reset
op
write cp-off-dn.raw i(vout)
.endc
.end
