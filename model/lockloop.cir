kemfracsyn lock-time loop

* corner figures
.param vdd=1.8
.param fref=100e6
.param vref=0.9 vsearch=1.16 vlow=0.35 vhigh=1.45
.param r1=19.5k c1=180p c2=6p r3=7.1k c3=7.5p
.param rhold=300 rgear=220
.param gearratio=9 mismatch=0 gearmismatch=0
.param treset=200p trefclk=100p
.param icp0=20u icp1=22u icp2=24u icp3=26u icp4=29u icp5=32u icp6=34u icp7=38u
.param icp8=42u icp9=46u icp10=50u icp11=54u icp12=59u icp13=65u icp14=71u icp15=77u

* run
.param tref=1n
.param tstop=25u

* reference
* The extra corner puts a time point just past the crossing, where the
* detector sees the edge.
.param trise=200p
.param tcross={tref+trise/2}
vreference ref 0 pwl(0 0 {tref} 0 {tcross+1f} {vdd*(tcross+1f-tref)/trise} {tref+trise} {vdd}
+ {tref+0.5/fref} {vdd} {tref+0.5/fref+trise} 0 {tref+1/fref} 0) r={tref}

* bridges
* Breakpoints closer than a VCO cycle make the simulator start again from
* a tiny step, so the edges of every bridge last tens of picoseconds.
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.model probe dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* detector
* The reset path (gate, buffer and flop reset) lasts treset, so up and dn
* both stay high for that long in every cycle.
arefsense [ref] [refd] sense
ahigh high pullup
aup high refd NULL reset up upb flop
adn high divd NULL reset dn dnb flop
aboth [up dn] both gate
adelay both reset resetdelay
aseen [divd] [divseen] probe
.model pullup d_pullup load=0
.model flop d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p
.model gate d_and rise_delay=20p fall_delay=20p
.model resetdelay d_buffer rise_delay={treset-40p} fall_delay=20p

* refclk for the logic, buffered in the detector
arefclk refd refclk refclkbuffer
.model refclkbuffer d_buffer rise_delay={trefclk} fall_delay={trefclk}

* bias and preset select
* The bias outputs are taken as settled once bias_en is high, because the
* sequence waits 1 us for a start-up that the bias bench holds within that.
aselectsearch [biasend ~preset1d ~preset0d] selectsearch enable
aselectvref [biasend ~preset1d preset0d] selectvref enable
aselectlow [biasend preset1d ~preset0d] selectlow enable
aselecthigh [biasend preset1d preset0d] selecthigh enable
adriveselectsearch [selectsearch] [searchon] drive
adriveselectvref [selectvref] [vrefon] drive
adriveselectlow [selectlow] [lowon] drive
adriveselecthigh [selecthigh] [highon] drive
vsearch levelsearch 0 {vsearch}
vvref levelvref 0 {vref}
vlow levellow 0 {vlow}
vhigh levelhigh 0 {vhigh}
ssearch levelsearch vpre searchon 0 selectswitch
svref levelvref vpre vrefon 0 selectswitch
slow levellow vpre lowon 0 selectswitch
shigh levelhigh vpre highon 0 selectswitch
rpre vpre 0 1g
.model selectswitch sw vt={vdd/2} ron=1 roff=1e12

* pump
* The code's current comes from the pump bench, gear scales it by gearratio,
* and UP and DN differ by the bench's mismatch in each mode. Enable and gear
* gate the detector's outputs before the bridges, because ngspice evaluates
* a behavioural source, with a derivative for each node that it reads, at
* every iteration.
aupnormal [up pumpend ~geard] upnormal enable
adnnormal [dn pumpend ~geard] dnnormal enable
aupgear [up pumpend geard] upgear enable
adngear [dn pumpend geard] dngear enable
.model enable d_and rise_delay=1p fall_delay=1p
apumpupn [upnormal] [upn] drive
apumpdnn [dnnormal] [dnn] drive
apumpupg [upgear] [upg] drive
apumpdng [dngear] [dng] drive
bcode code 0 v=(8*v(icp3)+4*v(icp2)+2*v(icp1)+v(icp0))/({vdd})
bcurrent current 0 v=pwl(v(code), 0,{icp0}, 1,{icp1}, 2,{icp2}, 3,{icp3}, 4,{icp4}, 5,{icp5}, 6,{icp6},
+ 7,{icp7}, 8,{icp8}, 9,{icp9}, 10,{icp10}, 11,{icp11}, 12,{icp12}, 13,{icp13}, 14,{icp14}, 15,{icp15})
bpump 0 pump i=v(current)*(({(1+mismatch/2)/vdd})*v(upn)-({(1-mismatch/2)/vdd})*v(dnn)
+ +({gearratio*(1+gearmismatch/2)/vdd})*v(upg)-({gearratio*(1-gearmismatch/2)/vdd})*v(dng))

* output headroom
vrail rail 0 {vdd}
dhigh pump rail clamp
dlow 0 pump clamp
.model clamp d is=1e-15 n=1

* filter
* Gear shorts the two thirds of R1 next to C1, and hold ties vctrl and the
* R1-C1 node to the selected preset. c3 is all the capacitance on vctrl,
* the oscillator's included, as the filter bench measures it.
cfilter2 pump 0 {c2}
rfilter1a pump r1mid {r1/3}
rfilter1b r1mid zero {2*r1/3}
cfilter1 zero 0 {c1}
rfilter3 pump vctrl {r3}
cfilter3 vctrl 0 {c3}
sgear r1mid zero gear 0 gearswitch
sholdzero zero vpre hold 0 holdswitch
sholdvctrl vctrl vpre hold 0 holdswitch
.model gearswitch sw vt={vdd/2} ron={rgear} roff=1e12
.model holdswitch sw vt={vdd/2} ron={rhold} roff=1e12
.ic v(pump)=0 v(r1mid)=0 v(zero)=0 v(vctrl)=0

* oscillator
* Its band curves are appended with its model line.
noscillator vctrl band3 band2 band1 band0 vcoen outp outn vcoclk oscillator

* divider
adividersense [vcoclk] [vcoclkd] sense
adivider [restartd p3d p2d p1d p0d vcoclkd] [divd divclkd] dividermodel
.model dividermodel d_cosim simulation="$ROOT/build/model/divider.so" delay=300p

* logic
* The logic's lines are appended. They take the digital refclk and divclkd
* and drive a digital node for each output of the wrapper, named with a
* trailing d (restartd, p3d, pumpend, preset1d). Every output but restart
* and p is bridged to an analog node of its own name as well.

.options method=trap
* The oscillator bounds every step to half its own cycle. The limit of 250 ps
* holds every step shorter than the delay of each d_cosim instance, because
* an instance whose output changes in a longer step cuts the step short and
* drops the inputs that came later in it.
.tran 250p {tstop} 0 250p

.control
pre_osdi $ROOT/build/model/vcoband.osdi
set filetype=binary
save ref divseen vcoclk vctrl biasen pumpen gear hold lock status2 status1
run
write lockloop.raw
.endc

.end
