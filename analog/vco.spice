.subckt vco vctrl band3 band2 band1 band0 en ibias tankp tankn vdd vss

* cross-coupled pairs
xn1 tankp tankn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ lvt for headroom, the tail keeps 0.2 v at ss
xn2 tankn tankp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xp1 tankp tankn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ lvt at its minimum length: the standard pfet needs 1 v of vsg at 1.5 ma
xp2 tankn tankp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22

* tail mirror
* The diode and the tail share one 24/1 finger and one unit of degeneration, so the
* ratio of 24 holds over corners. At 3 ma the tank's swing put 9.4 mv of even-harmonic
* ripple on vctrl at ff, and 2.4 ma holds it under 8 mv.
xdiode ibias ibias dsrc vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 100 ua from the bias block
xtail tail gate tsrc vss sky130_fd_pr__nfet_01v8 w=576 l=1 nf=24 ad=83.52 as=90.48 pd=583.0 ps=631.6 $ 2.4 ma, long and degenerated against its own flicker noise
xrd1 dsrc dsrc1 vss sky130_fd_pr__res_high_po_5p73 l=2 $ four units in series, 744 ohm
xrd2 dsrc1 dsrc2 vss sky130_fd_pr__res_high_po_5p73 l=2
xrd3 dsrc2 dsrc3 vss sky130_fd_pr__res_high_po_5p73 l=2
xrd4 dsrc3 vss vss sky130_fd_pr__res_high_po_5p73 l=2
xrt1 tsrc vss vss sky130_fd_pr__res_high_po_5p73 l=2 $ six units in parallel, 31 ohm, 74 mv at 2.4 ma
xrt2 tsrc vss vss sky130_fd_pr__res_high_po_5p73 l=2
xrt3 tsrc vss vss sky130_fd_pr__res_high_po_5p73 l=2
xrt4 tsrc vss vss sky130_fd_pr__res_high_po_5p73 l=2
xrt5 tsrc vss vss sky130_fd_pr__res_high_po_5p73 l=2
xrt6 tsrc vss vss sky130_fd_pr__res_high_po_5p73 l=2
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pf, shunts the tail's noise at twice the carrier and holds the tail's ripple near 10 mv

* gate filter
* The corner near 8 khz lies far inside the loop's bandwidth, so the noise of the diode
* and of the bias block does not reach the tail.
xpass ibias en mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, the body effect takes most of its drive at 0.9 v
xrfilter mid gate vss sky130_fd_pr__res_high_po_0p35 l=1980 $ 2 mohm
xcgate gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf beside the tail's own gate
xoff gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the tail off while en is low
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up bypass
* The bypass shorts the filter for 0.5 to 0.9 us after en rises, so ibias must be up
* before en. The dummy, a little under half the bypass's width for its slower edge,
* takes back the charge that the bypass leaves on the gate as it opens, which would
* otherwise move the frequency by about 30 ppm.
xbypass mid lateb gate vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 450 ohm at ss, so the gate follows the diode within 0.1 mv
xdummy gate lateout gate vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
xrdelay en late vss sky130_fd_pr__res_high_po_0p35 l=300 $ 300k
xcdelay late vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 pf, so the tail and varactor gates have settled long before the bypass opens
xlatep lateb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, to limit the crowbar current on the slow ramp
xlaten lateb late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp lateout lateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutn lateout lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* varactor groups
* Each group's gate is ac-coupled from the tank and biased at its own level (0.38 vdd,
* 0.72 vdd, 0.95 vdd), so the three c-v steps fall at different control voltages. A gate
* tied to the tank gives one sharp step and a gain that peaks mid-window.
xvarlowp vctrl varlowp vctrl vctrl sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 0.5 um: short for q, long against the fixed overlap
xcclowp tankp varlowp sky130_fd_pr__cap_mim_m3_1 w=22.90 l=22.90 $ 1.06 pf, five times the varactor's oxide
xrblowp varlowp vlow vss sky130_fd_pr__res_high_po_0p35 l=9.02 $ 10k, about 1% of the tank's loss each
xvarlown vctrl varlown vctrl vctrl sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xcclown tankn varlown sky130_fd_pr__cap_mim_m3_1 w=22.90 l=22.90
xrblown varlown vlow vss sky130_fd_pr__res_high_po_0p35 l=9.02
xvarmidp vctrl varmidp vctrl vctrl sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xccmidp tankp varmidp sky130_fd_pr__cap_mim_m3_1 w=22.90 l=22.90
xrbmidp varmidp vmid vss sky130_fd_pr__res_high_po_0p35 l=9.02
xvarmidn vctrl varmidn vctrl vctrl sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xccmidn tankn varmidn sky130_fd_pr__cap_mim_m3_1 w=22.90 l=22.90
xrbmidn varmidn vmid vss sky130_fd_pr__res_high_po_0p35 l=9.02
xvartopp vctrl vartopp vctrl vctrl sky130_fd_pr__pfet_01v8 w=105 l=0.5 nf=21 ad=15.95 as=15.95 pd=116.38 ps=116.38 $ wider, it sits in accumulation for most of the window
xcctopp tankp vartopp sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5 $ 0.69 pf, so the gate swings 0.57 of the tank and stays within 1.8 v of vctrl at ff
xrbtopp vartopp vtop vss sky130_fd_pr__res_high_po_0p35 l=9.02
xvartopn vctrl vartopn vctrl vctrl sky130_fd_pr__pfet_01v8 w=105 l=0.5 nf=21 ad=15.95 as=15.95 pd=116.38 ps=116.38
xcctopn tankn vartopn sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xrbtopn vartopn vtop vss sky130_fd_pr__res_high_po_0p35 l=9.02

* control node
* the varactors draw a current at even harmonics of the tank from vctrl. on the filter's 1.5 pf
* alone it made 30 mv of ripple, which moved the frequency by 400 ppm, and this capacitor holds it to
* a few mv.
xcv vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=3 mult=3 $ 6 pf, with r3 in the filter scaled to keep its pole

* group bias
xrtopa vdd vtop vss sky130_fd_pr__res_high_po_1p41 l=1.06 $ 10k in all, 180 ua, to recover quickly from the tank's step at enable
xrtopb vtop vmid vss sky130_fd_pr__res_high_po_0p35 l=1.34
xrmid vmid vlow vss sky130_fd_pr__res_high_po_0p35 l=2.45
xrbot vlow vss vss sky130_fd_pr__res_high_po_0p35 l=2.85
xctop vtop vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pf
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xclow vlow vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* fixed capacitor
* The fixed capacitance is split into one capacitor from each side to vss, which holds the
* tank's common mode at twice the carrier near 15 mv instead of 50 mv. That common mode
* mixed in the varactors with the ripple on vctrl and moved the frequency by up to 180 ppm.
xfixp tankp vss sky130_fd_pr__cap_mim_m3_1 w=36.55 l=36.55 $ 2.71 pf a side, 1.36 pf across the tank, puts band 0 at 2.62 ghz at the window's top
xfixn tankn vss sky130_fd_pr__cap_mim_m3_1 w=36.55 l=36.55

* band bank
* An off bit sits at vdd/2 between its two resistors and an on bit at 0 v. The
* tank's swing of up to 0.52 v on an off bit then keeps its nodes inside the
* switch's 1.95 v rating, with the junctions reversed. The pull-downs settle a
* bit that turns on within a few ns, and each pair of resistors settles one that
* turns off in about 5 ns. The capacitors are trimmed off binary by the weights
* simulated at tt, because the parasitics of the switches and resistors do not
* scale exactly with the bit.
xcbp0 tankp bp0 sky130_fd_pr__cap_mim_m3_1 w=6.87 l=6.87 $ 98 ff a side, 49 ff in series
xcbn0 tankn bn0 sky130_fd_pr__cap_mim_m3_1 w=6.87 l=6.87
xsw0 bp0 band0 bn0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 64 ohm, branch q near 20
xpdp0 bp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn0 bn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp0 bp0 bandb0 vss sky130_fd_pr__res_high_po_0p35 l=100.9 $ 100k and 100k, 9 ua when off, each pair 50k for a settling near 5 ns
xrdp0 bp0 vss vss sky130_fd_pr__res_high_po_0p35 l=100.9
xrn0 bn0 bandb0 vss sky130_fd_pr__res_high_po_0p35 l=100.9
xrdn0 bn0 vss vss sky130_fd_pr__res_high_po_0p35 l=100.9
xbip0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbin0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbb0 bandb0 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 10 ff, so the inverter's own edge does not kick bandb past the rails

xcbp1 tankp bp1 sky130_fd_pr__cap_mim_m3_1 w=9.71 l=9.71 $ 195 ff
xcbn1 tankn bn1 sky130_fd_pr__cap_mim_m3_1 w=9.71 l=9.71
xsw1a bp1 band1 bn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two halves turned opposite, equal junctions on both sides
xsw1b bn1 band1 bp1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpdp1 bp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn1 bn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 bp1 bandb1 vss sky130_fd_pr__res_high_po_0p35 l=49.3 $ 50k
xrdp1 bp1 vss vss sky130_fd_pr__res_high_po_0p35 l=49.3
xrn1 bn1 bandb1 vss sky130_fd_pr__res_high_po_0p35 l=49.3
xrdn1 bn1 vss vss sky130_fd_pr__res_high_po_0p35 l=49.3
xbip1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbin1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbb1 bandb1 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

xcbp2 tankp bp2 sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73 $ 386 ff
xcbn2 tankn bn2 sky130_fd_pr__cap_mim_m3_1 w=13.73 l=13.73
xsw2a bp2 band2 bn2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xsw2b bn2 band2 bp2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpdp2 bp2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn2 bn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 bp2 bandb2 vss sky130_fd_pr__res_high_po_0p35 l=24.2 $ 25k
xrdp2 bp2 vss vss sky130_fd_pr__res_high_po_0p35 l=24.2
xrn2 bn2 bandb2 vss sky130_fd_pr__res_high_po_0p35 l=24.2
xrdn2 bn2 vss vss sky130_fd_pr__res_high_po_0p35 l=24.2
xbip2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbin2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbb2 bandb2 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

xcbp3 tankp bp3 sky130_fd_pr__cap_mim_m3_1 w=19.44 l=19.44 $ 768 ff
xcbn3 tankn bn3 sky130_fd_pr__cap_mim_m3_1 w=19.44 l=19.44
xsw3a bp3 band3 bn3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xsw3b bn3 band3 bp3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xpdp3 bp3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn3 bn3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp3 bp3 bandb3 vss sky130_fd_pr__res_high_po_0p35 l=11.58 $ 12.5k, 72 ua when off
xrdp3 bp3 vss vss sky130_fd_pr__res_high_po_0p35 l=11.58
xrn3 bn3 bandb3 vss sky130_fd_pr__res_high_po_0p35 l=11.58
xrdn3 bn3 vss vss sky130_fd_pr__res_high_po_0p35 l=11.58
xbip3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 150 ohm against 6.2k, under 3% off vdd/2
xbin3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbb3 bandb3 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* wire loads
cwtankp tankp vss 15f
cwtankn tankn vss 15f
cwvctrl vctrl vss 10f
cwgate gate vss 5f
cwtsrc tsrc vss 5f
cwmid mid vss 2f
.ends vco
