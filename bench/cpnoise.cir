pump in its on state, both sources into out at the lock voltage, for .noise
.param code=5 vout=0.9

vdd vdd 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k

* the pump's reference current from the bias block, as in the loop
xbias en 0 vdd vpre ibias_cp ibias_vco ibias_cml ibias_buf vdd 0 bias

* up and dn both asserted, as during the reset overlap
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0

* code bits, icp3 the msb
vicp3 icp3 0 {vdd*floor(code/8)}
vicp2 icp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}
vgear gear 0 0

* out held at the lock voltage, its current copied to a voltage for .noise
vhold hold 0 dc {vout} ac 1
vsense hold out 0
hsense iout 0 vsense 1
xcp up upb dn dnb icp3 icp2 icp1 icp0 gear en ibias_cp out vdd 0 cp
cwout out 0 10f

.control
noise v(iout) vhold dec 10 1k 20g
setplot previous
write cpnoise.raw
.endc
.end
