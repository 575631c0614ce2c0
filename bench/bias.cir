bias generator: start-up, currents, preset levels and power

* supply and enable
* en follows the supply through both ramps, drops at 3 us and returns at 4 us
vsup vdd 0 pwl(0 0 0.1u 0 1.1u {vdd} 12u {vdd} 13u 0 15u 0 35u {vdd})
ven enx 0 pwl(0 0 0.1u 0 1.1u {vdd} 3u {vdd} 3.0001u 0 4u 0 4.0001u {vdd} 12u {vdd} 13u 0 15u 0 35u {vdd})
ren enx en 1k
vgnd vss 0 0

* preset selection from the logic
* 00 through both start-ups, then 01 at 6 us, 10 at 7.5 us, 11 at 9.5 us and 00 again at 11.5 us
vsel1 sel1x 0 pwl(0 0 7.5u 0 7.5001u {vdd} 11.5u {vdd} 11.5001u 0)
vsel0 sel0x 0 pwl(0 0 6u 0 6.0001u {vdd} 7.5u {vdd} 7.5001u 0 9.5u 0 9.5001u {vdd} 11.5u {vdd} 11.5001u 0)
rsel1 sel1x sel1 1k
rsel0 sel0x sel0 1k

xbias en sel1 sel0 vpre ibias_cp ibias_vco ibias_cml ibias_buf vdd vss bias

* receiving diodes, as drawn in cp, vco, cml2cmos and outbuf
vmcp ibias_cp dcp 0
xdcp dcp dcp vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
vmvco ibias_vco dvco 0
xdvco dvco dvco vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmcml ibias_cml dcml 0
xdcml dcml dcml vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmbuf ibias_buf dbuf 0
xdbuf dbuf dbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the filter with hold off, as the loop top wires vpre; its pump node rests at ground through 1 Mohm
cwvpre vpre vss 20f
xlf lfin lfvctrl vss vss vpre vdd vss lf
rlfin lfin vss 1meg

* filter r1 at the corner, as drawn in lf
ir1 0 r1a 10u
xr1a r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=5.565
xr1b r1b vss vss sky130_fd_pr__res_high_po_0p35 l=12.098

.param tstop=37u
.csparam tstop={tstop}
.options method=trap
.control
tran 1n $&tstop 0 1n
write bias.raw v(vdd) v(en) v(vpre) v(r1a) i(vsup) i(vmcp) i(vmvco) i(vmcml) i(vmbuf)
.endc
.end
