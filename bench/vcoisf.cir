oscillator kicked by small charges into its tank, for its impulse sensitivity
.param vlock=0.9 b3=0 b2=0 b1=0 b0=0 tstep=100n tstop=120n tmax=2p istep=90u
.param ivco=0 icml=0 ibuf=0 feed=0
.csparam feed={feed}

vddvco vddvco 0 {vdd}
vddcml vddcml 0 {vdd}
vddbuf vddbuf 0 {vdd}
vddbias vddbias 0 {vdd}
vddlf vddlf 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k

* bias currents from the bias block, as in the loop, and carried by ideal sources in the
* transient as in the oscillator bench
vmvco feed_vco ibias_vco 0
vmcml feed_cml ibias_cml 0
vmbuf feed_buf ibias_buf 0
.subckt feed_block vddbias ibias_vco ibias_cml ibias_buf en
xbias en 0 vddbias vpre ibias_cp ibias_vco ibias_cml ibias_buf vddbias 0 bias
.ends
.subckt feed_static vddbias ibias_vco ibias_cml ibias_buf en
ivco vddbias ibias_vco {ivco}
icml vddbias ibias_cml {icml}
ibuf vddbias ibias_buf {ibuf}
.ends

* band code and control at the lock point
* vctrl is driven through the filter, whose pump node is held at the lock level
vband3 band3 0 {b3*vdd}
vband2 band2 0 {b2*vdd}
vband1 band1 0 {b1*vdd}
vband0 band0 0 {b0*vdd}
vpump pump 0 {vlock}
vhold hold 0 0
vgear gear 0 0
xlf pump vctrl hold gear pump vddlf 0 lf

* start-up, as in the oscillator bench; the kicks are pwl sources that bench/vconoise.py writes
ikick 0 tankp pulse(0 200u 1n 0.1n 0.1n 0.3n 1)

* a step of tail current after the kicks, for the frequency's static sensitivity
itail xvco.tail 0 pwl(0 0 {tstep} 0 {tstep+100p} {istep})

* oscillator and tank
xvco vctrl band3 band2 band1 band0 en ibias_vco tankp tankn vddvco 0 vco
xcoil tankp tankn 0 coil
cwtankp tankp 0 4f
cwtankn tankn 0 4f

* converter into the divider's first cell
xcml tankp tankn ibias_cml vcoclk vcoclkb vddcml 0 cml2cmos
cwvcoclk vcoclk 0 5f
cwvcoclkb vcoclkb 0 5f
cdivclk vcoclk 0 8f
cwdivclk vcoclk 0 20f

* output buffer into the adc's clock load
xbuf tankp tankn en ibias_buf outp outn vddbuf 0 outbuf
cadcp outp 0 250f
cadcn outn 0 250f
cwadcp outp 0 20f
cwadcn outn 0 20f

.options method=trap
.tran {tmax} {tstop} 0 {tmax}

.control
* the bias block's currents alone
if feed
  op
  let feed_vco = i(vmvco)
  let feed_cml = i(vmcml)
  let feed_buf = i(vmbuf)
  print feed_vco feed_cml feed_buf
  quit
end

save v(tankp) v(tankn)
run
rusage tranpoints traniter trantime
write vcoisf.raw
.endc
.end
