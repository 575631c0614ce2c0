.subckt cml2cmos inp inn ibias out outb vdd vss

* bias
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 ua
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ six fingers of the diode, 300 ua
xrtop vdd vgate vss sky130_fd_pr__res_high_po_0p35 l=34.21 $ 35k over 70k puts the pair's gates at 2/3 vdd, 17 ua
xrbot vgate vss vss sky130_fd_pr__res_high_po_0p35 l=69.39
xcdiv vgate vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 500 ff

* input pair
* The pair is ac-coupled because the tank's common mode moves from 0.9 to 1.2 v over
* the corners, which would leave the tail too little headroom at ss.
xcinp inp gp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 ff, about 5 ff seen from the tank
xrgp gp vgate vss sky130_fd_pr__res_high_po_0p35 l=19.14 $ 20k, high-pass corner near 150 mhz
xpairp dp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near full switching at the smallest tank swing
xrlp vdd dp vss sky130_fd_pr__res_high_po_1p41 l=11.82 $ 3k, 0.9 v swing: the chain needs it at ss and -40 c
xcinn inn gn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrgn gn vgate vss sky130_fd_pr__res_high_po_0p35 l=19.14
xpairn dn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrln vdd dn vss sky130_fd_pr__res_high_po_1p41 l=11.82

* chain rail
* the inverters run from a filtered rail 40 to 80 mv below vdd. their edges overshoot their own
* supply by about 3 %, which at ff and 1.89 v would put the chain past the 1.95 v rating.
xrrail1 vdd vdd_chain vss sky130_fd_pr__res_high_po_5p73 l=2.5 $ four in parallel, 54 ohm
xrrail2 vdd vdd_chain vss sky130_fd_pr__res_high_po_5p73 l=2.5
xrrail3 vdd vdd_chain vss sky130_fd_pr__res_high_po_5p73 l=2.5
xrrail4 vdd vdd_chain vss sky130_fd_pr__res_high_po_5p73 l=2.5
xcrail1 vdd_chain vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 2.4 pf in three
xcrail2 vdd_chain vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcrail3 vdd_chain vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* out path, in phase with inp
* the inverters use lvt nfets. with regular nfets at ss, 1.71 v and -40 c the first inverter
* has too little overdrive to amplify at 3 ghz, and the duty runs off.
xccp dp sp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 ff, passes most of the swing into the first inverter's gate
xrfp sp ap vss sky130_fd_pr__res_high_po_0p35 l=59.34 $ 60k holds the first inverter at its own threshold, so duty does not follow process
xn1p ap sp vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ gain at 3.15 ghz with the wire load
xp1p ap sp vdd_chain vdd_chain sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn2p bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2p bp ap vdd_chain vdd_chain sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3p out bp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives the divider's 8 ff gate and 25 ff of route to 3.15 ghz at ss
xp3p out bp vdd_chain vdd_chain sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ above 2 to 1, centres the duty between cold and hot

* outb path, equal to the out path
xccn dn sn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrfn sn an vss sky130_fd_pr__res_high_po_0p35 l=59.34
xn1n an sn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xp1n an sn vdd_chain vdd_chain sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn2n bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2n bn an vdd_chain vdd_chain sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3n outb bn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp3n outb bn vdd_chain vdd_chain sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xcdummy outb vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 28 ff, the divider's load on out, so both outputs switch alike

* wire loads
cwdp dp vss 2f
cwdn dn vss 2f
cwap ap vss 1f
cwan an vss 1f
cwbp bp vss 2f
cwbn bn vss 2f
cwout out vss 10f
cwoutb outb vss 10f
.ends cml2cmos
