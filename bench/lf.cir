filter with its preset from the bias: values, capacitors, gear switch, hold settling and release
.param level=0 gear_on=0 inject=0 force=1 ground=0 sequence=1
.csparam sequence={sequence}
.param vforce={level==0 ? 0.35 : (level==1 ? vdd/2 : vdd-0.35)}

vdd vdd 0 {vdd}

* dc points: the bias off and an exact level on vpre through 200 ohm
vforce forcesrc 0 {vforce}
rforce forcesrc vpre {force ? 200 : 1e12}

* the sequence: enable at 0.1 us, hold from 1.1 us with the filter discharged, then one selection
* (sel1 sel0) a microsecond: 01, 00, 10, 01, 00, 11, 01, and hold lets go at 9.1 us
ven enx 0 dc 0 pwl(0 0 100n 0 100.1n {vdd})
vhold holdx 0 dc {vdd} pwl(0 0 1100n 0 1100.1n {vdd} 9100n {vdd} 9100.1n 0)
vsel1 sel1x 0 dc 0 pwl(0 0 4100n 0 4100.1n {vdd} 5100n {vdd} 5100.1n 0 7100n 0 7100.1n {vdd} 8100n {vdd} 8100.1n 0)
vsel0 sel0x 0 dc 0 pwl(0 0 2100n 0 2100.1n {vdd} 3100n {vdd} 3100.1n 0 5100n 0 5100.1n {vdd} 6100n {vdd} 6100.1n 0 7100n 0 7100.1n {vdd})
ren enx en 1k
rhold holdx hold 1k
rsel1 sel1x sel1 1k
rsel0 sel0x sel0 1k
vgear gear 0 {gear_on*vdd}

xbias en sel1 sel0 vpre ibias_cp ibias_vco ibias_cml ibias_buf vdd 0 bias
cwvpre vpre 0 20f
xdcml ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf ibias_buf ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the pump, disabled, on in; the pump node is grounded at the level for the capacitance
vlow0 low 0 0
vhigh1 high 0 {vdd}
xcp low high low high low low low low low low ibias_cp in vdd 0 cp
iinject 0 in {inject}
rground forcesrc in {ground ? 1m : 1e12}

* the filter into the oscillator, which is held off
xlf in vctrl hold gear vpre vdd 0 lf
cwvctrl vctrl 0 10f
xvco vctrl low low low low low ibias_vco tankp tankn vdd 0 vco
xcoil tankp tankn 0 coil
iprobe 0 vctrl dc 0 ac 1

.ic v(vctrl)=0 v(in)=0 v(xlf.c1top)=0 v(xlf.r1m)=0

.control
* dc: a test current into in, hold on, so every resistor carries a known share
alterparam inject = 10u
foreach level 0 1 2
  alterparam level = $level
  alterparam gear_on = 0
  reset
  op
  let r1 = (v(in) - v(xlf.c1top)) / @r.xlf.xr1a.x0.rbody[i]
  let r1b = (v(xlf.r1m) - v(xlf.c1top)) / @r.xlf.xr1a.x0.rbody[i]
  let r3 = (v(in) - v(vctrl)) / @r.xlf.xr3.x0.rbody[i]
  set r1 = $&r1
  set r1b = $&r1b
  set r3 = $&r3
  alterparam gear_on = 1
  reset
  op
  let shorted = (v(xlf.r1m) - v(xlf.c1top)) / @r.xlf.xr1a.x0.rbody[i]
  echo "lfdc $level $r1 $r1b $r3 $&shorted"
end

* capacitors: c1 and c2 as drawn at the corner, and everything on vctrl from its admittance with
* hold off and the pump node held
alterparam inject = 0
alterparam gear_on = 0
alterparam level = 1
alterparam ground = 1
reset
alter vhold dc = 0
ac lin 1 100k 100k
let admittance = 1 / v(vctrl)
let c3 = imag(admittance) / (2 * pi * 100e3)
let r3 = 1 / real(admittance)
let c1 = @c.xlf.xc1.c1[capacitance]
let c2 = @c.xlf.xc2.c1[capacitance]
echo "lfcap $&c1 $&c2 $&c3 $&r3"

* the sequence from the bias
if sequence
  alterparam ground = 0
  alterparam force = 0
  reset
  * steps of 1.5 ns, because 2 ns lost part of the settling at ff and moved the hold settling enough
  * to move the lock runs, which read it, by over a microsecond
  tran 1n 9200n 0 1.5n
  rusage traniter tranpoints
  write lf.raw v(vpre) v(vctrl) v(xlf.c1top) v(in) v(vdd) v(hold) v(sel1) v(sel0)
end
.endc
.end
