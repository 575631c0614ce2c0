kemfracsyn settling loop, behavioural oscillator and divider

* set by the driver from the blocks of the same corner
.param f0=2.43e9 kvco=60e6 vstart=0.9 cvctrl=1.09p
.param code=7
.param tref=10n
.param trelease=60n
.param tenable=105n
.param tstop=4.2u
.param tmax=1n
.param trise=200p

* supply
vsupply vdd 0 {vdd}

* reference through 50 ohm with real edges
* The edges are tanh-shaped with the 10-90% time of a trise ramp. A pulse
* source would put a breakpoint at every corner, after which ngspice restarts
* from femtosecond steps.
nreference refsource refclock
.model refclock reference period=10n delay={tref+trise/2} trise={trise} vdd={vdd} maxstep={tmax}
rreference refsource ref_in 50
cwref ref_in 0 100f

* controls
ven en 0 {vdd}
vpumpen pumpen 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
vrestart restart 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
* The sequencer holds the filter in every state with the pump off and lets
* it go as it enables the pump, after the bias and pump have run since BIAS.
* The filter is held at the run's preset through its own hold switches, and
* let go half a nanosecond after the pump's enable.
vhold hold 0 pwl(0 {vdd} {tenable+0.5n} {vdd} {tenable+0.6n} 0)
vpreset preset 0 {vstart}
vgear gear 0 0
vicp3 icp3 0 {vdd*floor(code/8)}
vicp2 icp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}

* bias, detector, pump and filter on transistors, wired as in the loop top
xbias en 0 vdd vpre ibias_cp ibias_vco ibias_cml ibias_buf vdd 0 bias
cwibcp ibias_cp 0 15f
xpfd ref_in div up upb dn dnb refclk vdd 0 pfd
crefclk refclk 0 20f
xcp up upb dn dnb icp3 icp2 icp1 icp0 gear pumpen ibias_cp pump vdd 0 cp
cwpump pump 0 5f
xlf pump vctrl hold gear preset vdd 0 lf
cwvctrl vctrl 0 10f

* oscillator and divider fitted at the lock point
* The model counts the oscillator's phase, so the run has no VCO waveform.
* cvctrl is the varactors' own capacitance on vctrl from the oscillator bench.
ndivider vctrl restart p3 p2 p1 p0 div modulus phase vcodiv
.model vcodiv vcodiv f0={f0} kvco={kvco} v0={vstart} vdd={vdd} maxstep={tmax}
cvctrl vctrl 0 {cvctrl}
cwdiv div 0 20f

* modulator words
* words.spice drives p3 to p0 with the modulator's pattern, each word changed
* between two load windows of the divider model. The sources are functions of
* time without breakpoints, and nothing but the model's inputs loads them.
.include words.spice

* preset control voltage, the held filter's voltage from the operating point
.ic v(vctrl)={vstart} v(pump)={vstart} v(xlf.c1top)={vstart} v(xlf.r1m)={vstart}

* ngspice leaves trtol at 7 without an XSPICE device, which moved the
* corrected error by 15 ps against a run at reltol=1e-4 over 2 us at tt.
* trtol=1.5 with device bypass stays within 0.9 ps of that run at tt and ss.
.options method=trap klu trtol=1.5 bypass=1
.tran 10p {tstop} 0 {tmax}

.control
pre_osdi $ROOT/build/model/vcodiv.osdi
set filetype=binary
save ref_in div phase modulus vctrl i(vsupply)
run
write loop.raw
.endc
