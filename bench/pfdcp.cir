detector, pump and filter in lock: static phase error at vsearch and at both ends of the lock range
.param offset=0 level=0 code=8
.param period=10n tedge=2n vcoperiod=417p

* supplies
vdd vdd 0 {vdd}

* bias block as in the chip, its preset tap at vsearch; the other mirrors run into diode-connected
* inputs near 0.6 V in the chip
vbiasen bias_en 0 {vdd}
vsel1 sel1 0 0
vsel0 sel0 0 0
xbias bias_en sel1 sel0 vsearch ibias_cp ibias_vco ibias_cml ibias_buf vdd 0 bias
vlvco ibias_vco 0 0.6
vlcml ibias_cml 0 0.6
vlbuf ibias_buf 0 0.6
cwvpre vsearch 0 20f
cwibcp ibias_cp 0 15f

* the filter's preset, level volts above vsearch
vlevel vpre vsearch {level}

* reference through 50 ohm, 200 ps from 10 to 90%
vref refsrc 0 pulse(0 {vdd} {tedge} 250p 250p {period/2-250p} {period})
rref refsrc ref_in 50

* div as the divider's output stage drives it: about 1.2 kohm, 60 ps edges from 10 to 90%, one
* oscillator period wide, its mid-swing point offset from the reference's
vdiv divsrc 0 pulse(0 {vdd} {tedge+125p-37.5p+offset} 75p 75p {vcoperiod-75p} {period})
rdiv divsrc div 1.2k
cwdiv div 0 20f
cdivclk div 0 2f

* pump code, gear off
* the detector may start in either state, so the pump is enabled only after the first reset
vicp3 icp3 0 {vdd*floor(code/8)}
vicp2 icp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}
vgear gear 0 0
ven en 0 pwl(0 0 6n 0 6.1n {vdd})

* hold presets the filter to vpre and lets go once the pump is on
vhold hold 0 pwl(0 {vdd} 6.5n {vdd} 6.6n 0)

xpfd ref_in div up upb dn dnb refclk vdd 0 pfd
cwup up 0 3f
cwupb upb 0 3f
cwdn dn 0 3f
cwdnb dnb 0 3f
xcp up upb dn dnb icp3 icp2 icp1 icp0 gear en ibias_cp pump vdd 0 cp
cwpump pump 0 5f
vcharge pump in 0
xlf in vctrl hold gear vpre vdd 0 lf
cwvctrl vctrl 0 10f

* refclk load, and the oscillator's control node: 6 pF beside the varactors and about 1.1 pF of varactor
crefclk refclk 0 70f
cvco vctrl 0 7.1p

* trtol=1 because the default lets stiff nodes of the detector ring and misplaces the charge by
* a femtocoulomb, which the secant search below turns into a wrong lock point
.option trtol=1

.control
* Three levels of the filter's preset: vsearch, where every search leaves the loop, and the lowest
* and highest lock points that a finished search leaves, each widened by 53 mV for the oscillator's
* drift of about -10 ppm/C. A band locks the targets between the next band's frequency at vsearch
* and its own, so the highest lock point is vsearch. The lowest, from the loop model's capture over
* the oscillator tables of the loop-gain bench at this commit's oscillator, lies 0.46 V below vsearch
* at tt, 0.44 V at ss and 0.46 V at ff, and the deck takes 0.515 V for every corner.
* Every level runs at code 8, the pump table's code for bands 4 to 12. The lock point's share that
* mismatch moves scales with the ratio of the currents and not with the code.
*
* The net pump charge over cycles 3 and 4 is nearly straight in the offset, but a run's time steps
* scatter it by up to 0.1 fC a cycle about that line, a few picoseconds of offset. Two probe runs
* and a secant step place a third run near the zero, and the lock point is the zero of the
* least-squares line through all three, against the offset read at the pins.
set names = ( bottom vsearch top )
set levels = ( -0.515 0 0.053 )
set probes = ( -50e-12 -10e-12 )
let index = 0
set worst = 0
foreach name $names
  let index = index + 1
  alterparam level = $levels[$&index]
  foreach run 1 2 3
    if $run = 3
      let lock = $probes[1] - ($probes[2] - $probes[1]) * ($q1) / (($q2) - ($q1))
      alterparam offset = $&lock
    else
      alterparam offset = $probes[$run]
    end
    reset
    tran 10p 48n
    meas tran charge integ i(vcharge) from=27n to=47n
    * the offset is read at the pins, after the source resistors
    let half = @vdd[dc] / 2
    meas tran tref when v(ref_in)=$&half rise=4
    meas tran tdiv when v(div)=$&half rise=4
    let pins = (tdiv - tref) * 1e12
    let fc = charge / 2 * 1e15
    if $run = 1
      set q1 = $&fc
      set x1 = $&pins
    end
    if $run = 2
      set q2 = $&fc
      set x2 = $&pins
    end
    if $run = 3
      set q3 = $&fc
      set x3 = $&pins
      meas tran vlock avg v(vctrl) from=27n to=47n
      set vlock = $&vlock
      write pfdcp-{$name}.raw v(vctrl) v(ref_in) v(div) i(vcharge)
    end
  end
  let mx = ($x1 + $x2 + $x3) / 3
  let my = ($q1 + $q2 + $q3) / 3
  let sxy = ($x1 - mx) * ($q1 - my) + ($x2 - mx) * ($q2 - my) + ($x3 - mx) * ($q3 - my)
  let sxx = ($x1 - mx) ^ 2 + ($x2 - mx) ^ 2 + ($x3 - mx) ^ 2
  let offset_ps = mx - my * sxx / sxy
  echo "static_phase_offset_{$name}_ps = $&offset_ps"
  echo "residual_charge_{$name}_fc = $q3"
  echo "lock_vctrl_{$name}_v = $vlock"
  let magnitude = abs(offset_ps)
  if magnitude > $worst
    set worst = $&magnitude
  end
end
echo "static_phase_error_ps = $worst"
.endc
.end
