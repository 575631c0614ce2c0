.subckt lf in vctrl hold gear vpre vdd vss c3=0.41p

* control complements
xihn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the large hold gate in a few ns
xihp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xign gearb gear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gear gate
xigp gearb gear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* r1 as 6.5k and 13k, c1, c2, r3 and the drawn part of c3
xr1a in r1m vss sky130_fd_pr__res_high_po_0p35 l=5.565 $ 6.5k
xr1b r1m c1top vss sky130_fd_pr__res_high_po_0p35 l=12.098 $ 13k, shorted in gear
xc1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=99 mult=99 $ 180 pF
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=4 mult=4 $ 6 pF
xr3 in vctrl vss sky130_fd_pr__res_high_po_0p35 l=6.17 $ 7.1k, the 3 mhz pole with 7.5 pf on vctrl
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(c3/2e-15)-0.15} l={sqrt(c3/2e-15)-0.15} $ the oscillator's 6 pf and its varactors make up the rest of 7.5 pF

* gear switch across the 13k part
xgn r1m gear c1top vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ lvt transmission gate, under 400 ohm over the window at ss
xgp r1m gearb c1top vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* hold switches to vpre
xhcn c1top hold vpre vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ under 80 ohm against the 200 ohm of vpre, for 180 pF
xhcp c1top holdb vpre vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xhvn vctrl hold vpre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ c3 and the pull of r3: small, so that its release charge stays a few mV
xhvp vctrl holdb vpre vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhin in hold vpre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pump node too, or c2 trails through r1 and r3 for 400 ns
xhip in holdb vpre vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cwin in vss 10f
cwvc vctrl vss 10f

.ends lf
