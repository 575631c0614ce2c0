* oscillator start-up from enable, vctrl preset through the filter
.param band=8 tstop=1600n tmax=7p

* supplies
vddvco vddvco 0 {vdd}
vddcml vddcml 0 {vdd}
vddbuf vddbuf 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})

* bias currents into each block's own diode
ibvco 0 ibias_vco 100u
ibcml 0 ibias_cml 50u
ibbuf 0 ibias_buf 50u

* the filter preset to vdd/2 and let go, its pump node on 1 Mohm for the pump's output resistance
vlevel level 0 {vdd/2}
rpump level pump 1meg
rpre level vpre 200
vhold hold 0 0
vgear gear 0 0
xlf pump vctrl hold gear vpre vddvco 0 lf
cwvctrl vctrl 0 10f

* one band in the middle of the bank
vband3 band3 0 {vdd*floor(band/8)}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}

* the kick that noise would give
ikick 0 tankp pulse(0 200u 2n 0.1n 0.1n 0.3n 1)

* oscillator, tank and their loads, as in the oscillator bench
xvco vctrl band3 band2 band1 band0 en ibias_vco tankp tankn vddvco 0 vco
xcoil tankp tankn 0 coil
cwtankp tankp 0 4f
cwtankn tankn 0 4f
xcml tankp tankn ibias_cml vcoclk vcoclkb vddcml 0 cml2cmos
cwvcoclk vcoclk 0 5f
cwvcoclkb vcoclkb 0 5f
cdivclk vcoclk 0 8f
cwdivclk vcoclk 0 20f
xbuf tankp tankn en ibias_buf outp outn vddbuf 0 outbuf
cadcp outp 0 250f
cadcn outn 0 250f
cwadcp outp 0 20f
cwadcn outn 0 20f

.tran 10p {tstop} 0 {tmax}

.control
save v(tankp) v(tankn) v(vctrl) v(pump) v(vddvco) v(ibias_vco) v(xvco.gate) v(xvco.lateb)
run
write vco_startup.raw
.endc
.end
