kemfracsyn transistor loop

* set by the driver from the blocks of the same corner
.param band=6 code=8
.param vstart=0.9
.param tref=10n
.param trelease=130n resetlead=5n
.param tenable=1
.param tmeasure=150n
.param tramp=20n
.param tstop=4.3u
.param tstep=8p
.param trise=200p
.csparam measure={tmeasure}

.include $ROOT/analog/divider.spice
.include $ROOT/analog/loop.spice

* supply
vsupply vdd 0 {vdd}

* reference through 50 ohm with real edges
* The reference is a smooth function of time with no breakpoints, so its phase
* can be moved between a stop and a resume. The shift ramps in over tramp from
* rampstart, and its slope stays below one so no edge is lost or repeated.
vrefdelay refdelay 0 {tref*1e9}
vrefshift refshift 0 0
vrampstart rampstart 0 1e9
bramp ramp 0 v = min(max((time*1e9 - v(rampstart))/{tramp*1e9}, 0), 1)
bphase refphase 0 v = v(refdelay) + v(refshift)*v(ramp)*v(ramp)*(3 - 2*v(ramp))
breference refsource 0 v = {vdd/2}*(1 + tanh(sin({2*pi*1e8}*(time - 1e-9*v(refphase)))/{trise*2*pi*1e8/2.197}))
rreference refsource ref_in 50
cwref ref_in 0 100f

* controls
vbiasen bias_en 0 {vdd}
vvcoen vco_en 0 {vdd}
vpumpat pumpat 0 {tenable*1e9}
bpumpen pumpen 0 v = {vdd/2}*(1 + tanh((time*1e9 - v(pumpat))/0.04))
vrestart restart 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
vresetn resetn 0 pwl(0 0 {trelease-resetlead} 0 {trelease-resetlead+100p} {vdd})
vhold hold 0 0
vgear gear 0 0
vband3 band3 0 {vdd*floor(band/8)}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vicp3 icp3 0 {vdd*floor(code/8)}
vicp2 icp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}

* p register outputs
* The modulator's bridges stand for the logic's output drivers, with their
* source resistance and the route to the divider.
rp3 plogic3 p3 500
rp2 plogic2 p2 500
rp1 plogic1 p1 500
rp0 plogic0 p0 500
cwp3 p3 0 30f
cwp2 p2 0 30f
cwp1 p1 0 30f
cwp0 p0 0 30f

* the loop, its output into the converter's clock load
xloop ref_in p3 p2 p1 p0 restart bias_en vco_en pumpen hold 0 vdd gear band3 band2 band1 band0
+ icp3 icp2 icp1 icp0 outp outn refclk divclk vdd 0 loop
cloadp outp 0 250f
cloadn outn 0 250f
crefclk refclk 0 20f

* preset control voltage
* The tank gets no kick. Held about vdd/2, it kept the operating point from
* converging at ff, where the tank sits near 1.17 V, and the operating point's
* own imbalance brings the swing up within about 20 ns.
.ic v(xloop.vctrl)={vstart} v(xloop.pump)={vstart} v(xloop.xlf.c1top)={vstart} v(xloop.xlf.r1m)={vstart}

* start-up bypass on
* With en high at the operating point the bypass would already be open, and the
* tank's first swings would leave the tail gate 5 mV above the diode at tt, to
* recover over tens of microseconds. The delay node starts low instead, as after
* the sequencer's enable, so the bypass opens after the ten cycles at every corner.
.ic v(xloop.xvco.late)=0

.include mash.spice

* A 1 Tohm shunt on every node, under 2 pA, carries the run through the divider's
* release at ff, where a pump node otherwise stopped it with a step of 1e-23 s.
.options method=trap klu rshunt=1e12
.tran {tstep} {tstop} 0 {tstep}

* The run stops at tmeasure with the pump off. The driver reads the divider's
* edges so far, and its script moves the reference, sets the pump's enable and
* the run's end, so no part of the start is simulated twice. A stop given
* inside a sourced script is ignored, so the script only sets finish.
.control
set filetype=binary
save ref_in xloop.div divclk xloop.vcoclk xloop.vctrl p3 p2 p1 p0 i(vsupply) xloop.up xloop.dn
stop when time = $&measure
run
write start.raw
shell env PYTHONPATH=$ROOT python3 -m bench.loop --align
source align.script
stop when time > $&finish
resume
write loop.raw
.endc
