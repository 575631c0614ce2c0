.subckt cp up upb dn dnb icp3 icp2 icp1 icp0 gear en ibias out vdd vss

* control complements
xign gearb gear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static controls, minimum inverters
xigp gearb gear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* first mirror, icp0 on its input and icp1 on its output
* every mirror is built of equal fingers, because the kit's binned models break the ratio of unlike widths
* each bit cuts a group of fingers off at its drain: input groups through lvt pfets driven by the bit
* itself and output groups through nfets, so no bit needs a complement
xa0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 10 fingers, 11 with icp0 clear: 1.1 for r = 4^(1/15) = 1.0968
xa0s sa0 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the switched finger
xa0t sa0 icp0 ibias ibias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt in its own well, so it conducts with its source at ibias, near 0.6 V
xa1 pa ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 10 fingers, 12 with icp1 set: 1.2 for r^2 = 1.2030
xa1s sa1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xa1t pa icp1 sa1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few mV at 2 uA

* second mirror, icp2 on its input and icp3 on its output
xb0 pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 9 fingers, 13 with icp2 clear: 1.444 for r^4 = 1.4473
xb0s sb0 pa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xb0t pa icp2 sb0 sb0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xa0t, its source near 0.8 V
xb1 nb pa vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=1 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ 11 fingers, 23 with icp3 set: 2.091 for r^8 = 2.0946
xb1s sb1 pa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xb1t sb1 icp3 nb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, because its source sits at nb and leaves little gate drive at ss

* sink reference, 7.7 uA at code 0
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 8 fingers of the normal sink's own size

* gear enable
xgen1 geb gear gens vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum nand
xgen2 gens en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgep1 geb gear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgep2 geb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xigen ge geb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigep ge geb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* normal branch
* matching sets the static phase error, which the overlap multiplies: at ss a millivolt of threshold
* on a source moves the lock point by about 14 ps, so the sources carry 2.25 times the area of the
* gear fingers at the same width to length
* the branch has its own small switches: the gear branch's large ones, on the same source drains,
* held the steering transient for longer than the detector's overlap
xns xs nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ 20 fingers of 2/2: 20 uA at code 0
xps ys vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1.5 nf=30 ad=17.4 as=17.4 pd=128.7 ps=128.7 $ 30 fingers of 4/1.5, low over drive for headroom at the window's top, at 2.25 times the area of 4/1 fingers; at l=2 and 3 the replica fell 2% short of the gear current there at ss
xpe xp enb ys vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ enable switches between the sources and the steering pairs, so out and dump see the same path
xne xn en xs vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpka dump en ys vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps the sources running into dump while disabled, so enabling kicks nothing
xnka dump enb xs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo out gpo xp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the width that 80 uA at code 15 needs, for the matching of its threshold with xpd's, which times the steering near the lock range's bottom
xpd dump gpd xp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xno out gno xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: near vsearch its source sits about 0.9 V below its gate, and a standard threshold left it so little drive that its mismatch with xnd timed the steering
xnd dump gnk xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gear branch, eight times the normal current
* its switches are pairs of fingers of the replica's own width, as the mirrors are, because at the
* window's top they work in triode and share in setting the current
xnsg xsg nb vss vss sky130_fd_pr__nfet_01v8 w=236 l=1 nf=236 ad=34.22 as=34.22 pd=304.4 ps=304.4 $ 236 fingers of 1/1: the short fingers carry less than a quarter of a 2/2 finger
xpsg ysg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=472 l=0.5 nf=236 ad=68.44 as=68.44 pd=540.4 ps=540.4 $ 236 fingers of 2/0.5
xpge xpg geb ysg vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ gear and enable in one switch, cutting the fingers off at their drains while gear is low
xnge xng ge xsg vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpog out gpog xpg vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ sized for 640 uA at code 15
xpdg dump gpdg xpg vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xnog out gnog xng vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xndg dump gnkg xng vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* switch drivers
* a buffer for each switch gate, so the detector sees four equal small loads
xd1an bpo upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1ap bpo upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1bn bpd up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bp bpd up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1cn bno dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1cp bno dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1dn bnk dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1dp bnk dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2an gpo bpo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2ap gpo bpo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bn gpd bpd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bp gpd bpd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2cn gno bno vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2cp gno bno vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd2dn gnk bnk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2dp gnk bnk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gear pair drivers
* while gear is low the gear pair holds its out switches off and its dump switches on: switching
* without current it pumped up to 1.6 fC a cycle into out at ff
xd3an1 gpog bpo d3as vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nand of bpo and ge
xd3an2 d3as ge vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd3ap1 gpog bpo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3ap2 gpog ge vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3bn1 gpdg bpd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor of bpd and geb
xd3bn2 gpdg geb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3bp1 gpdg bpd d3bs vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd3bp2 d3bs geb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd3cn1 gnog bno vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor of bno and geb
xd3cn2 gnog geb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3cp1 gnog bno d3cs vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xd3cp2 d3cs geb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xd3dn1 gnkg bnk d3ds vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nand of bnk and ge
xd3dn2 d3ds ge vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3dp1 gnkg bnk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3dp2 gnkg ge vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica, half of both branches, and following gear
* at the window's edges the steering switches work as cascodes, so the replica keeps a copy of each
* switch in the path, held on and scaled with its branch
xrps rys vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1.5 nf=15 ad=8.7 as=8.7 pd=64.35 ps=64.35 $ half of xps
xrpe rxp vss rys vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of xpe
xrpo rep vss rxp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of xpo
xrno rep vdd rxn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xno
xrne rxn vdd rxs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of xne
xrns rxs nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ half of xns
xrpsg rysg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=236 l=0.5 nf=118 ad=34.22 as=34.22 pd=270.2 ps=270.2 $ half of xpsg
xrpge rxpg gearb rysg vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of xpge, on with gear
xrpog rep vss rxpg vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half of xpog
xrnog rep vdd rxng vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half of xnog
xrnge rxng gear rxsg vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of xnge
xrnsg rxsg nb vss vss sky130_fd_pr__nfet_01v8 w=118 l=1 nf=118 ad=17.11 as=17.11 pd=152.2 ps=152.2 $ half of xnsg

* replica amplifier: rep against out, drives vbp
* near the window's top the tail leaves saturation and the lvt pair runs in weak inversion, where it
* still has the gain that the loop needs
xat at pa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ 12 fingers on pa, 16 uA at code 7: at 8 uA the replica left UP 2% above DN in gear at 0.35 V at ss
xai1 am rep at vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.74 ps=50.74 $ lvt and wide for a low gate voltage, because at w=8 the tail was left about 30 mV with out at vdd - 0.35 V in gear at ss
xai2 vbp out at vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.74 ps=50.74
xam1 am am vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xam2 vbp am vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc vbp rep sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ miller capacitor across the replica source, 0.2 pF

* dump follower, the same amplifier with its output on its inverting input
* dump must stay within a few mV of out while it carries the difference between the main source and
* sink, because the source drains turn any difference between out and dump into charge. A mismatch
* of source and sink flows into dump and, through the follower's output resistance, moves the lock
* point as much again as it does through the pulses themselves, so the follower runs at 13 times
* the replica amplifier's current, which takes its output resistance to a quarter
* in gear its tail runs at 1.75 times its normal current, because dump then carries nine times the
* pulse current
xft ft pa vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=160 ad=46.4 as=46.4 pd=366.4 ps=366.4 $ 160 fingers on pa, 208 uA at code 7
xftg ftg pa vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38 $ 120 more fingers in gear
xftge ft geb ftg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfi1 fm out ft ft sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=80 ad=46.4 as=46.4 pd=343.2 ps=343.2 $ lvt in its own well, at l=1 because a shorter pair offset dump through its drain voltage
xfi2 dump dump ft ft sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=80 ad=46.4 as=46.4 pd=343.2 ps=343.2
xfm1 fm fm vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ low enough gate voltage for the pair to stay saturated with out at 0.35 V
xfm2 dump fm vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF holds dump while the pairs switch

* wire loads
cwout out vss 5f
cwdump dump vss 5f
cwxp xp vss 3f
cwxn xn vss 3f
cwxpg xpg vss 3f
cwxng xng vss 3f
cwbp vbp vss 5f
cwbn nb vss 5f

.ends cp
