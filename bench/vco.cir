* oscillator bench: vco and coil with the converter, the output buffer and the loads of the loop
.param level=0 tstop=100n tmax=7p ideal=0 tideal=100n
.param levels=6 low=0.34 ivco=0 icml=0 ibuf=0 feed=0
.csparam levels={levels}
.csparam tideal={tideal}
.csparam feed={feed}
.param vlevel={low + level / (levels - 1) * (vdd - 2 * low)}

* supplies, one per block for its power
vddvco vddvco 0 {vdd}
vddcml vddcml 0 {vdd}
vddbuf vddbuf 0 {vdd}
ven en 0 {vdd}

* bias block, as the loop feeds the oscillator, converter and buffer
* Its currents move with the corner (82 to 119 uA for the oscillator), and the
* frequency moves by 100 to 130 ppm per percent of tail current, so an ideal
* 100 uA left the table up to 1750 ppm off the oscillator in the loop.
* The block is static, so the transient runs can carry its three currents at the operating
* point as ideal sources, which saves its 45 devices at every step. bench/vco.py writes the
* instance xfeed of one of the two feeds, and finds the currents with the block in place.
vddbias vddbias 0 {vdd}
vmvco feed_vco ibias_vco 0
vmcml feed_cml ibias_cml 0
vmbuf feed_buf ibias_buf 0
.subckt feed_block vddbias ibias_vco ibias_cml ibias_buf
xbias vddbias 0 vddbias vpre_bias ibias_cp ibias_vco ibias_cml ibias_buf vddbias 0 bias
cwvprebias vpre_bias 0 20f
xcpdiode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
.ends
.subckt feed_static vddbias ibias_vco ibias_cml ibias_buf
ivco vddbias ibias_vco {ivco}
icml vddbias ibias_cml {icml}
ibuf vddbias ibias_buf {ibuf}
.ends

* control voltage through the filter, stepped from one run to the next across the matched window and
* 10 mV beyond it, since the filter lets vctrl settle a few mV from the level
* (the band bits are pwl sources that bench/vco.py writes for each run)
* 1 Mohm stands for the pump's output resistance and holds the pump node at the level, so vctrl
* sees r3, c3 and the rest of the filter as in the loop with hold and gear off
vlevel level 0 dc {vlevel} ac 1
rpump level pump 1meg
rpre level vpre 200
vhold hold 0 0
vgear gear 0 0
xlf pump vctrl hold gear vpre vddvco 0 lf
cwvctrl vctrl 0 10f

* the reference runs drive vctrl from the level with no source impedance
rdirect level vctrl {ideal ? 1m : 1t}

* A symmetric tank holds its balance point in a noiseless simulation, so a short
* current pulse into one side starts it.
ikick 0 tankp pulse(0 200u 1n 0.1n 0.1n 0.3n 1)

* With en high at the operating point the start-up bypass would already be open,
* and the tank's first swings would leave the tail gate 5 to 11 mV above the diode
* for tens of microseconds. The delay node starts low, as after a real enable.
.ic v(xvco.late)=0

* oscillator and tank, its current on vctrl sensed for the varactors' capacitance
vsense vctrl vctrl_vco 0
xvco vctrl_vco band3 band2 band1 band0 en ibias_vco tankp tankn vddvco 0 vco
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

.tran 10p {tstop} 0 {tmax}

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

* reset drops the save list, so it is given again after each one
* runs, level_0 on, references and reference_0 on are .csparam lines that bench/vco.py writes
* with the band sources
let last = levels - 1
let index = 0
while index < runs
  let value = level_{$&index}
  alterparam level = $&value
  reset
  save v(tankp) v(tankn) v(vctrl) v(vddvco) i(vddvco) i(vddcml) i(vddbuf)
  run
  rusage tranpoints traniter trantime
  write vco_level{$&index}.raw
  let index = index + 1
end

* the first bands from an ideal source, for the filter's shift
alterparam ideal = 1
alterparam tstop = $&tideal
let index = 0
while index < references
  let value = reference_{$&index}
  alterparam level = $&value
  reset
  save v(tankp) v(tankn) v(vctrl) v(vddvco) i(vddvco) i(vddcml) i(vddbuf)
  run
  rusage tranpoints traniter trantime
  write vco_ideal{$&value}.raw
  let index = index + 1
end

* the varactors' own capacitance at vdd/2, driven from the ideal source
let middle = last / 2
alterparam level = $&middle
reset
save v(vctrl) i(vsense)
ac lin 1 100k 100k
let vctrl_cap = imag(i(vsense) / v(vctrl)) / (2 * pi * 100e3)
print vctrl_cap
.endc
.end
