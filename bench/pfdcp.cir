detector, pump and filter in lock: static phase error
.param offset=0
.param period=10n tedge=2n

* supplies and pump bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u

* reference through 50 ohm, 200 ps from 10 to 90%
vref refsrc 0 pulse(0 {vdd} {tedge} 250p 250p {period/2-250p} {period})
rref refsrc ref_in 50

* divider edge of 50 ps, its mid-swing point offset from the reference's
vdiv divsrc 0 pulse(0 {vdd} {tedge+125p-31.25p+offset} 62.5p 62.5p {period/2-62.5p} {period})
rdiv divsrc div 200

* pump code 7 (39 uA), gear off
* the detector may start in either state, so the pump is enabled only after the first reset
vicp3 icp3 0 0
vicp2 icp2 0 {vdd}
vicp1 icp1 0 {vdd}
vicp0 icp0 0 {vdd}
vgear gear 0 0
ven en 0 pwl(0 0 6n 0 6.1n {vdd})

* hold presets the filter to vdd/2 and lets go once the pump is on
vhold hold 0 pwl(0 {vdd} 6.5n {vdd} 6.6n 0)
vpre presrc 0 {vdd/2}
rpre presrc vpre 200

xpfd ref_in div up upb dn dnb refclk vdd 0 pfd
xcp up upb dn dnb icp3 icp2 icp1 icp0 gear en ibias pump vdd 0 cp
vcharge pump in 0
xlf in vctrl hold gear vpre vdd 0 lf

* refclk load, and the oscillator's control node: 6 pF beside the varactors and about 1.1 pF of varactor
crefclk refclk 0 70f
cvco vctrl 0 7.1p

* trtol=1 because the default lets stiff nodes of the detector ring and misplaces the charge by
* a femtocoulomb, which the secant search below turns into a wrong lock point
.option trtol=1

.control
* The net pump charge over cycles 3 and 4 is nearly linear in the offset, so two runs and a
* secant step find its zero. The second secant step, through the last two runs, is taken on
* paper and not run: the offset at the pins moves with the source's, and this read within
* 0.02 ps of a fourth run at tt, ss and ten mismatch samples for a quarter less time.
alterparam offset = 0
reset
tran 10p 48n
meas tran charge integ i(vcharge) from=27n to=47n
set q0 = $&charge
alterparam offset = 20e-12
reset
tran 10p 48n
meas tran charge integ i(vcharge) from=27n to=47n
set q1 = $&charge
let lock = -20e-12 * ($q0) / (($q1) - ($q0))
set lock = $&lock
alterparam offset = $lock
reset
tran 10p 48n
meas tran charge integ i(vcharge) from=27n to=47n

* the offset is read at the pins, after the source resistors
let half = @vdd[dc] / 2
meas tran tref when v(ref_in)=$&half rise=4
meas tran tdiv when v(div)=$&half rise=4
meas tran vlock avg v(vctrl) from=27n to=47n
write pfdcp.raw v(vctrl) v(ref_in) v(div) i(vcharge)
let slope = (charge - ($q1)) / ($lock - 20e-12)
let static_phase_offset_ps = (tdiv - tref - charge / slope) * 1e12
let static_phase_error_ps = abs(static_phase_offset_ps)
let residual_charge_fc = charge / 2 * 1e15
let lock_vctrl_v = vlock
print static_phase_error_ps static_phase_offset_ps residual_charge_fc lock_vctrl_v
.endc
.end
