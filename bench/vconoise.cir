oscillator noise at the bias points of its cycle, the tank held at each
.param vlock=0.9 b3=0 b2=0 b1=0 b0=0 vp=1 vn=1

vddvco vddvco 0 {vdd}
vddcml vddcml 0 {vdd}
vddbuf vddbuf 0 {vdd}
vddbias vddbias 0 {vdd}
vddlf vddlf 0 {vdd}
ven enx 0 {vdd}
ren enx en 1k

* bias, band, control and loads as in the kicked deck
xbias en 0 vddbias vpre ibias_cp ibias_vco ibias_cml ibias_buf vddbias 0 bias
vband3 band3 0 {b3*vdd}
vband2 band2 0 {b2*vdd}
vband1 band1 0 {b1*vdd}
vband0 band0 0 {b0*vdd}
vpump pump 0 {vlock}
vhold hold 0 0
vgear gear 0 0
xlf pump vctrl hold gear pump vddlf 0 lf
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

* tank held at one instant of the cycle, each node through a sense source
vholdp holdp 0 dc {vp} ac 1
vsensep holdp tankp 0
vholdn holdn 0 {vn}
vsensen holdn tankn 0

* .noise reads a voltage, so each sensed current is copied to one, and so is their sum,
* which gives the correlation of the two
hp outp_i 0 vsensep 1
hn outn_i 0 vsensen 1
hs outs_i 0 poly(2) vsensep vsensen 0 1 1

* states, fstart and fstop are .csparam lines that bench/vconoise.py writes
* alter sets the held levels in place, where alterparam needs a reset that reparses the deck
.control
let state = 0
while state < states
  let level = vp_{$&state}
  alter vholdp dc = $&level
  let level = vn_{$&state}
  alter vholdn dc = $&level
  noise v(outp_i) vholdp dec 1 $&fstart $&fstop 1
  setplot previous
  write state{$&state}_p.raw
  destroy all
  noise v(outn_i) vholdp dec 1 $&fstart $&fstop 1
  setplot previous
  write state{$&state}_n.raw
  destroy all
  noise v(outs_i) vholdp dec 1 $&fstart $&fstop 1
  setplot previous
  write state{$&state}_s.raw
  destroy all
  let state = state + 1
end
.endc
.end
